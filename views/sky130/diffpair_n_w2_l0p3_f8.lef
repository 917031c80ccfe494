VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n_w2_l0p3_f8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_n_w2_l0p3_f8 0 0 ;
  SIZE 13.980 BY 5.950 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.495 4.215 10.325 4.505 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.655 1.445 11.485 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 12.510 2.565 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.705 12.510 3.245 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.385 12.510 3.925 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 13.855 0.625 ;
      LAYER met1 ;
        RECT 0.125 5.325 13.855 5.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 5.325 ;
      LAYER met1 ;
        RECT 13.355 0.625 13.855 5.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 3.635 1.425 3.965 1.755 ;
      RECT 4.215 1.425 4.545 1.755 ;
      RECT 4.795 1.425 5.125 1.755 ;
      RECT 5.375 1.425 5.705 1.755 ;
      RECT 7.115 1.425 7.445 1.755 ;
      RECT 7.695 1.425 8.025 1.755 ;
      RECT 10.595 1.425 10.925 1.755 ;
      RECT 11.175 1.425 11.505 1.755 ;
      RECT 1.605 2.015 1.935 3.935 ;
      RECT 2.185 2.015 2.515 3.935 ;
      RECT 2.765 2.015 3.095 3.935 ;
      RECT 3.345 2.015 3.675 3.935 ;
      RECT 3.925 2.015 4.255 3.935 ;
      RECT 4.505 2.015 4.835 3.935 ;
      RECT 5.085 2.015 5.415 3.935 ;
      RECT 5.665 2.015 5.995 3.935 ;
      RECT 6.245 2.015 6.575 3.935 ;
      RECT 6.825 2.015 7.155 3.935 ;
      RECT 7.405 2.015 7.735 3.935 ;
      RECT 7.985 2.015 8.315 3.935 ;
      RECT 8.565 2.015 8.895 3.935 ;
      RECT 9.145 2.015 9.475 3.935 ;
      RECT 9.725 2.015 10.055 3.935 ;
      RECT 10.305 2.015 10.635 3.935 ;
      RECT 10.885 2.015 11.215 3.935 ;
      RECT 11.465 2.015 11.795 3.935 ;
      RECT 12.045 2.015 12.375 3.935 ;
      RECT 2.475 4.195 2.805 4.525 ;
      RECT 3.055 4.195 3.385 4.525 ;
      RECT 5.955 4.195 6.285 4.525 ;
      RECT 6.535 4.195 6.865 4.525 ;
      RECT 8.275 4.195 8.605 4.525 ;
      RECT 8.855 4.195 9.185 4.525 ;
      RECT 9.435 4.195 9.765 4.525 ;
      RECT 10.015 4.195 10.345 4.525 ;
      RECT 0.125 0.625 0.625 5.325 ;
      RECT 1.895 4.195 2.225 5.325 ;
      RECT 11.755 4.195 12.085 5.325 ;
      RECT 0.125 5.325 13.355 5.825 ;
      RECT 13.355 0.625 13.855 5.825 ;
      RECT 0.125 0.125 13.855 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 3.975 ;
      RECT 2.205 1.975 2.495 3.975 ;
      RECT 2.785 1.975 3.075 3.975 ;
      RECT 3.365 1.975 3.655 3.975 ;
      RECT 3.945 1.975 4.235 3.975 ;
      RECT 4.525 1.975 4.815 3.975 ;
      RECT 5.105 1.975 5.395 3.975 ;
      RECT 5.685 1.975 5.975 3.975 ;
      RECT 6.265 1.975 6.555 3.975 ;
      RECT 6.845 1.975 7.135 3.975 ;
      RECT 7.425 1.975 7.715 3.975 ;
      RECT 8.005 1.975 8.295 3.975 ;
      RECT 8.585 1.975 8.875 3.975 ;
      RECT 9.165 1.975 9.455 3.975 ;
      RECT 9.745 1.975 10.035 3.975 ;
      RECT 10.325 1.975 10.615 3.975 ;
      RECT 10.905 1.975 11.195 3.975 ;
      RECT 11.485 1.975 11.775 3.975 ;
      RECT 12.065 1.975 12.355 3.975 ;
  END
END diffpair_n_w2_l0p3_f8

END LIBRARY
