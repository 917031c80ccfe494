VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_abba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_abba 0 0 ;
  SIZE 12.340 BY 7.950 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.105 6.215 8.235 6.505 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.385 1.445 6.955 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.310 3.355 9.030 3.675 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.590 3.815 7.750 4.135 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.870 4.275 6.470 4.595 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 12.215 0.625 ;
      LAYER met1 ;
        RECT 0.125 7.325 12.215 7.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 7.325 ;
      LAYER met1 ;
        RECT 11.715 0.625 12.215 7.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 5.365 1.425 5.695 1.755 ;
      RECT 6.645 1.425 6.975 1.755 ;
      RECT 1.605 2.015 1.935 5.935 ;
      RECT 2.885 2.015 3.215 5.935 ;
      RECT 3.445 2.015 3.775 5.935 ;
      RECT 4.725 2.015 5.055 5.935 ;
      RECT 6.005 2.015 6.335 5.935 ;
      RECT 7.285 2.015 7.615 5.935 ;
      RECT 8.565 2.015 8.895 5.935 ;
      RECT 9.125 2.015 9.455 5.935 ;
      RECT 10.405 2.015 10.735 5.935 ;
      RECT 4.085 6.195 4.415 6.525 ;
      RECT 7.925 6.195 8.255 6.525 ;
      RECT 0.125 0.625 0.625 7.325 ;
      RECT 2.245 6.195 2.575 7.325 ;
      RECT 9.765 6.195 10.095 7.325 ;
      RECT 0.125 7.325 11.715 7.825 ;
      RECT 11.715 0.625 12.215 7.825 ;
      RECT 0.125 0.125 12.215 0.625 ;
    LAYER met1 ;
      RECT 3.465 1.975 3.755 5.975 ;
      RECT 4.745 1.975 5.035 5.975 ;
      RECT 6.025 1.975 6.315 5.975 ;
      RECT 7.305 1.975 7.595 5.975 ;
      RECT 8.585 1.975 8.875 5.975 ;
      RECT 1.625 0.625 1.915 7.325 ;
      RECT 2.905 0.625 3.195 7.325 ;
      RECT 9.145 0.625 9.435 7.325 ;
      RECT 10.425 0.625 10.715 7.325 ;
  END
END diffpair_abba

END LIBRARY
