VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n_w1p4_l0p26
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_n_w1p4_l0p26 0 0 ;
  SIZE 11.100 BY 5.350 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.515 3.615 7.585 3.905 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.595 1.445 6.505 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 9.630 2.365 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.505 9.630 2.845 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.985 9.630 3.325 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 10.975 0.625 ;
      LAYER met1 ;
        RECT 0.125 4.725 10.975 5.225 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 4.725 ;
      LAYER met1 ;
        RECT 10.475 0.625 10.975 4.725 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 4.575 1.425 4.905 1.755 ;
      RECT 5.115 1.425 5.445 1.755 ;
      RECT 5.655 1.425 5.985 1.755 ;
      RECT 6.195 1.425 6.525 1.755 ;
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
      RECT 3.495 3.595 3.825 3.925 ;
      RECT 4.035 3.595 4.365 3.925 ;
      RECT 6.735 3.595 7.065 3.925 ;
      RECT 7.275 3.595 7.605 3.925 ;
      RECT 0.125 0.625 0.625 4.725 ;
      RECT 1.875 3.595 2.205 4.725 ;
      RECT 2.415 3.595 2.745 4.725 ;
      RECT 2.955 3.595 3.285 4.725 ;
      RECT 7.815 3.595 8.145 4.725 ;
      RECT 8.355 3.595 8.685 4.725 ;
      RECT 8.895 3.595 9.225 4.725 ;
      RECT 0.125 4.725 10.475 5.225 ;
      RECT 10.475 0.625 10.975 5.225 ;
      RECT 0.125 0.125 10.975 0.625 ;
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
  END
END diffpair_n_w1p4_l0p26

END LIBRARY
