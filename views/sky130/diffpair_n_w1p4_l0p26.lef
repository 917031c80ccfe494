VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n_w1p4_l0p26
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_n_w1p4_l0p26 0 0 ;
  SIZE 13.260 BY 5.350 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.595 3.615 8.665 3.905 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.675 1.445 7.585 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 11.790 2.365 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.505 11.790 2.845 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.985 11.790 3.325 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 13.135 0.625 ;
      LAYER met1 ;
        RECT 0.125 4.725 13.135 5.225 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 4.725 ;
      LAYER met1 ;
        RECT 12.635 0.625 13.135 4.725 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 5.655 1.425 5.985 1.755 ;
      RECT 6.195 1.425 6.525 1.755 ;
      RECT 6.735 1.425 7.065 1.755 ;
      RECT 7.275 1.425 7.605 1.755 ;
      RECT 1.605 2.015 1.935 3.335 ;
      RECT 2.145 2.015 2.475 3.335 ;
      RECT 2.685 2.015 3.015 3.335 ;
      RECT 3.225 2.015 3.555 3.335 ;
      RECT 3.765 2.015 4.095 3.335 ;
      RECT 4.305 2.015 4.635 3.335 ;
      RECT 4.845 2.015 5.175 3.335 ;
      RECT 5.385 2.015 5.715 3.335 ;
      RECT 5.925 2.015 6.255 3.335 ;
      RECT 6.465 2.015 6.795 3.335 ;
      RECT 7.005 2.015 7.335 3.335 ;
      RECT 7.545 2.015 7.875 3.335 ;
      RECT 8.085 2.015 8.415 3.335 ;
      RECT 8.625 2.015 8.955 3.335 ;
      RECT 9.165 2.015 9.495 3.335 ;
      RECT 9.705 2.015 10.035 3.335 ;
      RECT 10.245 2.015 10.575 3.335 ;
      RECT 10.785 2.015 11.115 3.335 ;
      RECT 11.325 2.015 11.655 3.335 ;
      RECT 4.575 3.595 4.905 3.925 ;
      RECT 5.115 3.595 5.445 3.925 ;
      RECT 7.815 3.595 8.145 3.925 ;
      RECT 8.355 3.595 8.685 3.925 ;
      RECT 0.125 0.625 0.625 4.725 ;
      RECT 1.875 3.595 2.205 4.725 ;
      RECT 2.415 3.595 2.745 4.725 ;
      RECT 2.955 3.595 3.285 4.725 ;
      RECT 3.495 3.595 3.825 4.725 ;
      RECT 4.035 3.595 4.365 4.725 ;
      RECT 8.895 3.595 9.225 4.725 ;
      RECT 9.435 3.595 9.765 4.725 ;
      RECT 9.975 3.595 10.305 4.725 ;
      RECT 10.515 3.595 10.845 4.725 ;
      RECT 11.055 3.595 11.385 4.725 ;
      RECT 0.125 4.725 12.635 5.225 ;
      RECT 12.635 0.625 13.135 5.225 ;
      RECT 0.125 0.125 13.135 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 3.375 ;
      RECT 2.165 1.975 2.455 3.375 ;
      RECT 2.705 1.975 2.995 3.375 ;
      RECT 3.245 1.975 3.535 3.375 ;
      RECT 3.785 1.975 4.075 3.375 ;
      RECT 4.325 1.975 4.615 3.375 ;
      RECT 4.865 1.975 5.155 3.375 ;
      RECT 5.405 1.975 5.695 3.375 ;
      RECT 5.945 1.975 6.235 3.375 ;
      RECT 6.485 1.975 6.775 3.375 ;
      RECT 7.025 1.975 7.315 3.375 ;
      RECT 7.565 1.975 7.855 3.375 ;
      RECT 8.105 1.975 8.395 3.375 ;
      RECT 8.645 1.975 8.935 3.375 ;
      RECT 9.185 1.975 9.475 3.375 ;
      RECT 9.725 1.975 10.015 3.375 ;
      RECT 10.265 1.975 10.555 3.375 ;
      RECT 10.805 1.975 11.095 3.375 ;
      RECT 11.345 1.975 11.635 3.375 ;
  END
END diffpair_n_w1p4_l0p26

END LIBRARY
