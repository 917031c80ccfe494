VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring_n_w1p55_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guardring_n_w1p55_l0p5 0 0 ;
  SIZE 20.435 BY 9.915 ;
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.560 1.560 18.875 2.060 ;
      LAYER met1 ;
        RECT 1.560 7.855 18.875 8.355 ;
      LAYER met1 ;
        RECT 1.560 2.060 2.060 7.855 ;
      LAYER met1 ;
        RECT 18.375 2.060 18.875 7.855 ;
      LAYER met1 ;
        RECT 2.060 2.835 2.335 7.085 ;
      LAYER met1 ;
        RECT 2.335 2.335 18.105 2.835 ;
      LAYER met1 ;
        RECT 2.335 7.085 18.105 7.585 ;
      LAYER met1 ;
        RECT 2.335 2.835 2.835 7.085 ;
      LAYER met1 ;
        RECT 17.605 2.835 18.105 7.085 ;
    END
  END SUB
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 20.255 0.680 ;
      LAYER met1 ;
        RECT 0.180 9.235 20.255 9.735 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 9.235 ;
      LAYER met1 ;
        RECT 19.755 0.680 20.255 9.235 ;
    END
  END VDD
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.345 5.975 13.095 6.265 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.905 3.655 11.535 3.945 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 4.235 16.760 4.625 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 4.765 16.760 5.155 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 5.295 16.760 5.685 ;
    END
  END DB
  OBS
    LAYER li1 ;
      RECT 8.885 3.635 9.215 3.965 ;
      RECT 9.665 3.635 9.995 3.965 ;
      RECT 10.445 3.635 10.775 3.965 ;
      RECT 11.225 3.635 11.555 3.965 ;
      RECT 3.815 4.225 4.145 5.695 ;
      RECT 4.595 4.225 4.925 5.695 ;
      RECT 5.375 4.225 5.705 5.695 ;
      RECT 6.155 4.225 6.485 5.695 ;
      RECT 6.935 4.225 7.265 5.695 ;
      RECT 7.715 4.225 8.045 5.695 ;
      RECT 8.495 4.225 8.825 5.695 ;
      RECT 9.275 4.225 9.605 5.695 ;
      RECT 10.055 4.225 10.385 5.695 ;
      RECT 10.835 4.225 11.165 5.695 ;
      RECT 11.615 4.225 11.945 5.695 ;
      RECT 12.395 4.225 12.725 5.695 ;
      RECT 13.175 4.225 13.505 5.695 ;
      RECT 13.955 4.225 14.285 5.695 ;
      RECT 14.735 4.225 15.065 5.695 ;
      RECT 15.515 4.225 15.845 5.695 ;
      RECT 16.295 4.225 16.625 5.695 ;
      RECT 7.325 5.955 7.655 6.285 ;
      RECT 8.105 5.955 8.435 6.285 ;
      RECT 12.005 5.955 12.335 6.285 ;
      RECT 12.785 5.955 13.115 6.285 ;
      RECT 2.335 2.835 2.835 7.085 ;
      RECT 4.205 5.955 4.535 7.085 ;
      RECT 4.985 5.955 5.315 7.085 ;
      RECT 5.765 5.955 6.095 7.085 ;
      RECT 6.545 5.955 6.875 7.085 ;
      RECT 13.565 5.955 13.895 7.085 ;
      RECT 14.345 5.955 14.675 7.085 ;
      RECT 15.125 5.955 15.455 7.085 ;
      RECT 15.905 5.955 16.235 7.085 ;
      RECT 2.335 7.085 17.605 7.585 ;
      RECT 17.605 2.835 18.105 7.585 ;
      RECT 2.335 2.335 18.105 2.835 ;
      RECT 1.560 2.060 2.060 7.855 ;
      RECT 1.560 7.855 18.375 8.355 ;
      RECT 18.375 2.060 18.875 8.355 ;
      RECT 1.560 1.560 18.875 2.060 ;
      RECT 0.180 0.680 0.680 9.235 ;
      RECT 0.180 9.235 19.755 9.735 ;
      RECT 19.755 0.680 20.255 9.735 ;
      RECT 0.180 0.180 20.255 0.680 ;
    LAYER met1 ;
      RECT 3.835 4.185 4.125 5.735 ;
      RECT 4.615 4.185 4.905 5.735 ;
      RECT 5.395 4.185 5.685 5.735 ;
      RECT 6.175 4.185 6.465 5.735 ;
      RECT 6.955 4.185 7.245 5.735 ;
      RECT 7.735 4.185 8.025 5.735 ;
      RECT 8.515 4.185 8.805 5.735 ;
      RECT 9.295 4.185 9.585 5.735 ;
      RECT 10.075 4.185 10.365 5.735 ;
      RECT 10.855 4.185 11.145 5.735 ;
      RECT 11.635 4.185 11.925 5.735 ;
      RECT 12.415 4.185 12.705 5.735 ;
      RECT 13.195 4.185 13.485 5.735 ;
      RECT 13.975 4.185 14.265 5.735 ;
      RECT 14.755 4.185 15.045 5.735 ;
      RECT 15.535 4.185 15.825 5.735 ;
      RECT 16.315 4.185 16.605 5.735 ;
  END
END guardring_n_w1p55_l0p5

END LIBRARY
