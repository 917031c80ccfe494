VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring_p_w4_l1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guardring_p_w4_l1 0 0 ;
  SIZE 30.795 BY 9.605 ;
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 30.615 0.680 ;
      LAYER met1 ;
        RECT 0.180 8.925 30.615 9.425 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 8.925 ;
      LAYER met1 ;
        RECT 30.115 0.680 30.615 8.925 ;
      LAYER met1 ;
        RECT 0.680 1.455 0.955 8.155 ;
      LAYER met1 ;
        RECT 0.955 0.955 29.845 1.455 ;
      LAYER met1 ;
        RECT 0.955 8.155 29.845 8.655 ;
      LAYER met1 ;
        RECT 0.955 1.455 1.455 8.155 ;
      LAYER met1 ;
        RECT 29.345 1.455 29.845 8.155 ;
    END
  END NW
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.775 7.045 20.025 7.335 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.335 2.275 17.465 2.565 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.300 2.855 28.500 4.060 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.300 4.200 28.500 5.405 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.300 5.545 28.500 6.750 ;
    END
  END DB
  OBS
    LAYER li1 ;
      RECT 13.315 2.255 13.645 2.585 ;
      RECT 14.595 2.255 14.925 2.585 ;
      RECT 15.875 2.255 16.205 2.585 ;
      RECT 17.155 2.255 17.485 2.585 ;
      RECT 2.435 2.845 2.765 6.765 ;
      RECT 3.715 2.845 4.045 6.765 ;
      RECT 4.995 2.845 5.325 6.765 ;
      RECT 6.275 2.845 6.605 6.765 ;
      RECT 7.555 2.845 7.885 6.765 ;
      RECT 8.835 2.845 9.165 6.765 ;
      RECT 10.115 2.845 10.445 6.765 ;
      RECT 11.395 2.845 11.725 6.765 ;
      RECT 12.675 2.845 13.005 6.765 ;
      RECT 13.955 2.845 14.285 6.765 ;
      RECT 15.235 2.845 15.565 6.765 ;
      RECT 16.515 2.845 16.845 6.765 ;
      RECT 17.795 2.845 18.125 6.765 ;
      RECT 19.075 2.845 19.405 6.765 ;
      RECT 20.355 2.845 20.685 6.765 ;
      RECT 21.635 2.845 21.965 6.765 ;
      RECT 22.915 2.845 23.245 6.765 ;
      RECT 24.195 2.845 24.525 6.765 ;
      RECT 25.475 2.845 25.805 6.765 ;
      RECT 26.755 2.845 27.085 6.765 ;
      RECT 28.035 2.845 28.365 6.765 ;
      RECT 10.755 7.025 11.085 7.355 ;
      RECT 12.035 7.025 12.365 7.355 ;
      RECT 18.435 7.025 18.765 7.355 ;
      RECT 19.715 7.025 20.045 7.355 ;
      RECT 0.955 1.455 1.455 8.155 ;
      RECT 3.075 7.025 3.405 8.155 ;
      RECT 4.355 7.025 4.685 8.155 ;
      RECT 5.635 7.025 5.965 8.155 ;
      RECT 6.915 7.025 7.245 8.155 ;
      RECT 8.195 7.025 8.525 8.155 ;
      RECT 9.475 7.025 9.805 8.155 ;
      RECT 20.995 7.025 21.325 8.155 ;
      RECT 22.275 7.025 22.605 8.155 ;
      RECT 23.555 7.025 23.885 8.155 ;
      RECT 24.835 7.025 25.165 8.155 ;
      RECT 26.115 7.025 26.445 8.155 ;
      RECT 27.395 7.025 27.725 8.155 ;
      RECT 0.955 8.155 29.345 8.655 ;
      RECT 29.345 1.455 29.845 8.655 ;
      RECT 0.955 0.955 29.845 1.455 ;
      RECT 0.180 0.680 0.680 8.925 ;
      RECT 0.180 8.925 30.115 9.425 ;
      RECT 30.115 0.680 30.615 9.425 ;
      RECT 0.180 0.180 30.615 0.680 ;
    LAYER met1 ;
      RECT 2.455 2.805 2.745 6.805 ;
      RECT 3.735 2.805 4.025 6.805 ;
      RECT 5.015 2.805 5.305 6.805 ;
      RECT 6.295 2.805 6.585 6.805 ;
      RECT 7.575 2.805 7.865 6.805 ;
      RECT 8.855 2.805 9.145 6.805 ;
      RECT 10.135 2.805 10.425 6.805 ;
      RECT 11.415 2.805 11.705 6.805 ;
      RECT 12.695 2.805 12.985 6.805 ;
      RECT 13.975 2.805 14.265 6.805 ;
      RECT 15.255 2.805 15.545 6.805 ;
      RECT 16.535 2.805 16.825 6.805 ;
      RECT 17.815 2.805 18.105 6.805 ;
      RECT 19.095 2.805 19.385 6.805 ;
      RECT 20.375 2.805 20.665 6.805 ;
      RECT 21.655 2.805 21.945 6.805 ;
      RECT 22.935 2.805 23.225 6.805 ;
      RECT 24.215 2.805 24.505 6.805 ;
      RECT 25.495 2.805 25.785 6.805 ;
      RECT 26.775 2.805 27.065 6.805 ;
      RECT 28.055 2.805 28.345 6.805 ;
  END
END guardring_p_w4_l1

END LIBRARY
