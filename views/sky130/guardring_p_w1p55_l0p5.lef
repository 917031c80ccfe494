VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring_p_w1p55_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guardring_p_w1p55_l0p5 0 0 ;
  SIZE 23.915 BY 7.155 ;
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 23.735 0.680 ;
      LAYER met1 ;
        RECT 0.180 6.475 23.735 6.975 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 6.475 ;
      LAYER met1 ;
        RECT 23.235 0.680 23.735 6.475 ;
      LAYER met1 ;
        RECT 0.680 1.455 0.955 5.705 ;
      LAYER met1 ;
        RECT 0.955 0.955 22.965 1.455 ;
      LAYER met1 ;
        RECT 0.955 5.705 22.965 6.205 ;
      LAYER met1 ;
        RECT 0.955 1.455 1.455 5.705 ;
      LAYER met1 ;
        RECT 22.465 1.455 22.965 5.705 ;
    END
  END NW
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.085 4.595 14.835 4.885 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.645 2.275 13.275 2.565 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.300 2.855 21.620 3.245 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.300 3.385 21.620 3.775 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.300 3.915 21.620 4.305 ;
    END
  END DB
  OBS
    LAYER li1 ;
      RECT 10.625 2.255 10.955 2.585 ;
      RECT 11.405 2.255 11.735 2.585 ;
      RECT 12.185 2.255 12.515 2.585 ;
      RECT 12.965 2.255 13.295 2.585 ;
      RECT 2.435 2.845 2.765 4.315 ;
      RECT 3.215 2.845 3.545 4.315 ;
      RECT 3.995 2.845 4.325 4.315 ;
      RECT 4.775 2.845 5.105 4.315 ;
      RECT 5.555 2.845 5.885 4.315 ;
      RECT 6.335 2.845 6.665 4.315 ;
      RECT 7.115 2.845 7.445 4.315 ;
      RECT 7.895 2.845 8.225 4.315 ;
      RECT 8.675 2.845 9.005 4.315 ;
      RECT 9.455 2.845 9.785 4.315 ;
      RECT 10.235 2.845 10.565 4.315 ;
      RECT 11.015 2.845 11.345 4.315 ;
      RECT 11.795 2.845 12.125 4.315 ;
      RECT 12.575 2.845 12.905 4.315 ;
      RECT 13.355 2.845 13.685 4.315 ;
      RECT 14.135 2.845 14.465 4.315 ;
      RECT 14.915 2.845 15.245 4.315 ;
      RECT 15.695 2.845 16.025 4.315 ;
      RECT 16.475 2.845 16.805 4.315 ;
      RECT 17.255 2.845 17.585 4.315 ;
      RECT 18.035 2.845 18.365 4.315 ;
      RECT 18.815 2.845 19.145 4.315 ;
      RECT 19.595 2.845 19.925 4.315 ;
      RECT 20.375 2.845 20.705 4.315 ;
      RECT 21.155 2.845 21.485 4.315 ;
      RECT 9.065 4.575 9.395 4.905 ;
      RECT 9.845 4.575 10.175 4.905 ;
      RECT 13.745 4.575 14.075 4.905 ;
      RECT 14.525 4.575 14.855 4.905 ;
      RECT 0.955 1.455 1.455 5.705 ;
      RECT 2.825 4.575 3.155 5.705 ;
      RECT 3.605 4.575 3.935 5.705 ;
      RECT 4.385 4.575 4.715 5.705 ;
      RECT 5.165 4.575 5.495 5.705 ;
      RECT 5.945 4.575 6.275 5.705 ;
      RECT 6.725 4.575 7.055 5.705 ;
      RECT 7.505 4.575 7.835 5.705 ;
      RECT 8.285 4.575 8.615 5.705 ;
      RECT 15.305 4.575 15.635 5.705 ;
      RECT 16.085 4.575 16.415 5.705 ;
      RECT 16.865 4.575 17.195 5.705 ;
      RECT 17.645 4.575 17.975 5.705 ;
      RECT 18.425 4.575 18.755 5.705 ;
      RECT 19.205 4.575 19.535 5.705 ;
      RECT 19.985 4.575 20.315 5.705 ;
      RECT 20.765 4.575 21.095 5.705 ;
      RECT 0.955 5.705 22.465 6.205 ;
      RECT 22.465 1.455 22.965 6.205 ;
      RECT 0.955 0.955 22.965 1.455 ;
      RECT 0.180 0.680 0.680 6.475 ;
      RECT 0.180 6.475 23.235 6.975 ;
      RECT 23.235 0.680 23.735 6.975 ;
      RECT 0.180 0.180 23.735 0.680 ;
    LAYER met1 ;
      RECT 2.455 2.805 2.745 4.355 ;
      RECT 3.235 2.805 3.525 4.355 ;
      RECT 4.015 2.805 4.305 4.355 ;
      RECT 4.795 2.805 5.085 4.355 ;
      RECT 5.575 2.805 5.865 4.355 ;
      RECT 6.355 2.805 6.645 4.355 ;
      RECT 7.135 2.805 7.425 4.355 ;
      RECT 7.915 2.805 8.205 4.355 ;
      RECT 8.695 2.805 8.985 4.355 ;
      RECT 9.475 2.805 9.765 4.355 ;
      RECT 10.255 2.805 10.545 4.355 ;
      RECT 11.035 2.805 11.325 4.355 ;
      RECT 11.815 2.805 12.105 4.355 ;
      RECT 12.595 2.805 12.885 4.355 ;
      RECT 13.375 2.805 13.665 4.355 ;
      RECT 14.155 2.805 14.445 4.355 ;
      RECT 14.935 2.805 15.225 4.355 ;
      RECT 15.715 2.805 16.005 4.355 ;
      RECT 16.495 2.805 16.785 4.355 ;
      RECT 17.275 2.805 17.565 4.355 ;
      RECT 18.055 2.805 18.345 4.355 ;
      RECT 18.835 2.805 19.125 4.355 ;
      RECT 19.615 2.805 19.905 4.355 ;
      RECT 20.395 2.805 20.685 4.355 ;
      RECT 21.175 2.805 21.465 4.355 ;
  END
END guardring_p_w1p55_l0p5

END LIBRARY
