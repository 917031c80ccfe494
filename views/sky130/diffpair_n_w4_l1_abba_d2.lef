VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO DIFFPAIR_N_W4_L1_ABBA_D2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN DIFFPAIR_N_W4_L1_ABBA_D2 0 0 ;
  SIZE 18.900 BY 7.950 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.825 6.215 14.075 6.505 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.385 1.445 11.515 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 17.430 3.230 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.370 17.430 4.575 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 4.715 17.430 5.920 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 18.775 0.625 ;
      LAYER met1 ;
        RECT 0.125 7.325 18.775 7.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 7.325 ;
      LAYER met1 ;
        RECT 18.275 0.625 18.775 7.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 7.365 1.425 7.695 1.755 ;
      RECT 8.645 1.425 8.975 1.755 ;
      RECT 9.925 1.425 10.255 1.755 ;
      RECT 11.205 1.425 11.535 1.755 ;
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
      RECT 4.805 6.195 5.135 6.525 ;
      RECT 6.085 6.195 6.415 6.525 ;
      RECT 12.485 6.195 12.815 6.525 ;
      RECT 13.765 6.195 14.095 6.525 ;
      RECT 0.125 0.625 0.625 7.325 ;
      RECT 2.245 6.195 2.575 7.325 ;
      RECT 3.525 6.195 3.855 7.325 ;
      RECT 15.045 6.195 15.375 7.325 ;
      RECT 16.325 6.195 16.655 7.325 ;
      RECT 0.125 7.325 18.275 7.825 ;
      RECT 18.275 0.625 18.775 7.825 ;
      RECT 0.125 0.125 18.775 0.625 ;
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
  END
END DIFFPAIR_N_W4_L1_ABBA_D2

END LIBRARY
