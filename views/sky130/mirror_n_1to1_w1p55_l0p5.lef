VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_1to1_w1p55_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_1to1_w1p55_l0p5 0 0 ;
  SIZE 11.340 BY 5.500 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.085 9.870 3.475 ;
      LAYER met1 ;
        RECT 4.355 3.765 6.985 4.055 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 9.870 2.415 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.555 9.870 2.945 ;
    END
  END S
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 11.215 0.625 ;
      LAYER met1 ;
        RECT 0.125 4.875 11.215 5.375 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 4.875 ;
      LAYER met1 ;
        RECT 10.715 0.625 11.215 4.875 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.605 2.015 1.935 3.485 ;
      RECT 2.385 2.015 2.715 3.485 ;
      RECT 3.165 2.015 3.495 3.485 ;
      RECT 3.945 2.015 4.275 3.485 ;
      RECT 4.725 2.015 5.055 3.485 ;
      RECT 5.505 2.015 5.835 3.485 ;
      RECT 6.285 2.015 6.615 3.485 ;
      RECT 7.065 2.015 7.395 3.485 ;
      RECT 7.845 2.015 8.175 3.485 ;
      RECT 8.625 2.015 8.955 3.485 ;
      RECT 9.405 2.015 9.735 3.485 ;
      RECT 4.335 3.745 4.665 4.075 ;
      RECT 5.115 3.745 5.445 4.075 ;
      RECT 5.895 3.745 6.225 4.075 ;
      RECT 6.675 3.745 7.005 4.075 ;
      RECT 0.125 0.625 0.625 4.875 ;
      RECT 1.995 3.745 2.325 4.875 ;
      RECT 2.775 3.745 3.105 4.875 ;
      RECT 3.555 3.745 3.885 4.875 ;
      RECT 7.455 3.745 7.785 4.875 ;
      RECT 8.235 3.745 8.565 4.875 ;
      RECT 9.015 3.745 9.345 4.875 ;
      RECT 0.125 4.875 10.715 5.375 ;
      RECT 10.715 0.625 11.215 5.375 ;
      RECT 0.125 0.125 11.215 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 3.525 ;
      RECT 2.405 1.975 2.695 3.525 ;
      RECT 3.185 1.975 3.475 3.525 ;
      RECT 3.965 1.975 4.255 3.525 ;
      RECT 4.745 1.975 5.035 3.525 ;
      RECT 6.305 1.975 6.595 3.525 ;
      RECT 7.085 1.975 7.375 3.525 ;
      RECT 7.865 1.975 8.155 3.525 ;
      RECT 8.645 1.975 8.935 3.525 ;
      RECT 9.425 1.975 9.715 3.525 ;
      RECT 5.525 1.975 5.815 3.765 ;
  END
END mirror_n_1to1_w1p55_l0p5

END LIBRARY
