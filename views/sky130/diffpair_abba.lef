VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_abba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_abba 0 0 ;
  SIZE 21.460 BY 7.950 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.105 6.215 15.355 6.505 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.665 1.445 12.795 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 19.990 3.230 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.370 19.990 4.575 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 4.715 19.990 5.920 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 21.335 0.625 ;
      LAYER met1 ;
        RECT 0.125 7.325 21.335 7.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 7.325 ;
      LAYER met1 ;
        RECT 20.835 0.625 21.335 7.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 8.645 1.425 8.975 1.755 ;
      RECT 9.925 1.425 10.255 1.755 ;
      RECT 11.205 1.425 11.535 1.755 ;
      RECT 12.485 1.425 12.815 1.755 ;
      RECT 1.605 2.015 1.935 5.935 ;
      RECT 2.885 2.015 3.215 5.935 ;
      RECT 4.165 2.015 4.495 5.935 ;
      RECT 5.445 2.015 5.775 5.935 ;
      RECT 6.725 2.015 7.055 5.935 ;
      RECT 8.005 2.015 8.335 5.935 ;
      RECT 9.285 2.015 9.615 5.935 ;
      RECT 10.565 2.015 10.895 5.935 ;
      RECT 11.845 2.015 12.175 5.935 ;
      RECT 13.125 2.015 13.455 5.935 ;
      RECT 14.405 2.015 14.735 5.935 ;
      RECT 15.685 2.015 16.015 5.935 ;
      RECT 16.965 2.015 17.295 5.935 ;
      RECT 18.245 2.015 18.575 5.935 ;
      RECT 19.525 2.015 19.855 5.935 ;
      RECT 6.085 6.195 6.415 6.525 ;
      RECT 7.365 6.195 7.695 6.525 ;
      RECT 13.765 6.195 14.095 6.525 ;
      RECT 15.045 6.195 15.375 6.525 ;
      RECT 0.125 0.625 0.625 7.325 ;
      RECT 2.245 6.195 2.575 7.325 ;
      RECT 3.525 6.195 3.855 7.325 ;
      RECT 4.805 6.195 5.135 7.325 ;
      RECT 16.325 6.195 16.655 7.325 ;
      RECT 17.605 6.195 17.935 7.325 ;
      RECT 18.885 6.195 19.215 7.325 ;
      RECT 0.125 7.325 20.835 7.825 ;
      RECT 20.835 0.625 21.335 7.825 ;
      RECT 0.125 0.125 21.335 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 5.975 ;
      RECT 2.905 1.975 3.195 5.975 ;
      RECT 4.185 1.975 4.475 5.975 ;
      RECT 5.465 1.975 5.755 5.975 ;
      RECT 6.745 1.975 7.035 5.975 ;
      RECT 8.025 1.975 8.315 5.975 ;
      RECT 9.305 1.975 9.595 5.975 ;
      RECT 10.585 1.975 10.875 5.975 ;
      RECT 11.865 1.975 12.155 5.975 ;
      RECT 13.145 1.975 13.435 5.975 ;
      RECT 14.425 1.975 14.715 5.975 ;
      RECT 15.705 1.975 15.995 5.975 ;
      RECT 16.985 1.975 17.275 5.975 ;
      RECT 18.265 1.975 18.555 5.975 ;
      RECT 19.545 1.975 19.835 5.975 ;
  END
END diffpair_abba

END LIBRARY
