VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_1to3_w4_l2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_1to3_w4_l2 0 0 ;
  SIZE 53.700 BY 7.950 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 4.715 52.230 5.920 ;
      LAYER met1 ;
        RECT 18.725 6.215 34.975 6.505 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 52.230 3.230 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.370 52.230 4.575 ;
    END
  END S
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 53.575 0.625 ;
      LAYER met1 ;
        RECT 0.125 7.325 53.575 7.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 7.325 ;
      LAYER met1 ;
        RECT 53.075 0.625 53.575 7.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.605 2.015 1.935 5.935 ;
      RECT 3.885 2.015 4.215 5.935 ;
      RECT 6.165 2.015 6.495 5.935 ;
      RECT 8.445 2.015 8.775 5.935 ;
      RECT 10.725 2.015 11.055 5.935 ;
      RECT 13.005 2.015 13.335 5.935 ;
      RECT 15.285 2.015 15.615 5.935 ;
      RECT 17.565 2.015 17.895 5.935 ;
      RECT 19.845 2.015 20.175 5.935 ;
      RECT 22.125 2.015 22.455 5.935 ;
      RECT 24.405 2.015 24.735 5.935 ;
      RECT 26.685 2.015 27.015 5.935 ;
      RECT 28.965 2.015 29.295 5.935 ;
      RECT 31.245 2.015 31.575 5.935 ;
      RECT 33.525 2.015 33.855 5.935 ;
      RECT 35.805 2.015 36.135 5.935 ;
      RECT 38.085 2.015 38.415 5.935 ;
      RECT 40.365 2.015 40.695 5.935 ;
      RECT 42.645 2.015 42.975 5.935 ;
      RECT 44.925 2.015 45.255 5.935 ;
      RECT 47.205 2.015 47.535 5.935 ;
      RECT 49.485 2.015 49.815 5.935 ;
      RECT 51.765 2.015 52.095 5.935 ;
      RECT 18.705 6.195 19.035 6.525 ;
      RECT 20.985 6.195 21.315 6.525 ;
      RECT 23.265 6.195 23.595 6.525 ;
      RECT 25.545 6.195 25.875 6.525 ;
      RECT 27.825 6.195 28.155 6.525 ;
      RECT 30.105 6.195 30.435 6.525 ;
      RECT 32.385 6.195 32.715 6.525 ;
      RECT 34.665 6.195 34.995 6.525 ;
      RECT 0.125 0.625 0.625 7.325 ;
      RECT 2.745 6.195 3.075 7.325 ;
      RECT 5.025 6.195 5.355 7.325 ;
      RECT 7.305 6.195 7.635 7.325 ;
      RECT 9.585 6.195 9.915 7.325 ;
      RECT 11.865 6.195 12.195 7.325 ;
      RECT 14.145 6.195 14.475 7.325 ;
      RECT 16.425 6.195 16.755 7.325 ;
      RECT 36.945 6.195 37.275 7.325 ;
      RECT 39.225 6.195 39.555 7.325 ;
      RECT 41.505 6.195 41.835 7.325 ;
      RECT 43.785 6.195 44.115 7.325 ;
      RECT 46.065 6.195 46.395 7.325 ;
      RECT 48.345 6.195 48.675 7.325 ;
      RECT 50.625 6.195 50.955 7.325 ;
      RECT 0.125 7.325 53.075 7.825 ;
      RECT 53.075 0.625 53.575 7.825 ;
      RECT 0.125 0.125 53.575 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 5.975 ;
      RECT 3.905 1.975 4.195 5.975 ;
      RECT 6.185 1.975 6.475 5.975 ;
      RECT 8.465 1.975 8.755 5.975 ;
      RECT 10.745 1.975 11.035 5.975 ;
      RECT 13.025 1.975 13.315 5.975 ;
      RECT 15.305 1.975 15.595 5.975 ;
      RECT 17.585 1.975 17.875 5.975 ;
      RECT 19.865 1.975 20.155 5.975 ;
      RECT 22.145 1.975 22.435 5.975 ;
      RECT 24.425 1.975 24.715 5.975 ;
      RECT 28.985 1.975 29.275 5.975 ;
      RECT 31.265 1.975 31.555 5.975 ;
      RECT 33.545 1.975 33.835 5.975 ;
      RECT 35.825 1.975 36.115 5.975 ;
      RECT 38.105 1.975 38.395 5.975 ;
      RECT 40.385 1.975 40.675 5.975 ;
      RECT 42.665 1.975 42.955 5.975 ;
      RECT 44.945 1.975 45.235 5.975 ;
      RECT 47.225 1.975 47.515 5.975 ;
      RECT 49.505 1.975 49.795 5.975 ;
      RECT 51.785 1.975 52.075 5.975 ;
      RECT 26.705 1.975 26.995 6.215 ;
  END
END mirror_n_1to3_w4_l2

END LIBRARY
