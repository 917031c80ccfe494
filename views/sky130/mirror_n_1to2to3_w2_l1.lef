VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_1to2to3_w2_l1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_1to2to3_w2_l1 0 0 ;
  SIZE 49.620 BY 5.950 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.555 48.150 3.925 ;
      LAYER met1 ;
        RECT 17.625 4.215 31.995 4.505 ;
    END
  END G
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 48.150 2.395 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.535 48.150 2.905 ;
    END
  END S
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.045 48.150 3.415 ;
    END
  END D1
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 49.495 0.625 ;
      LAYER met1 ;
        RECT 0.125 5.325 49.495 5.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 5.325 ;
      LAYER met1 ;
        RECT 48.995 0.625 49.495 5.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.605 2.015 1.935 3.935 ;
      RECT 2.885 2.015 3.215 3.935 ;
      RECT 4.165 2.015 4.495 3.935 ;
      RECT 5.445 2.015 5.775 3.935 ;
      RECT 6.725 2.015 7.055 3.935 ;
      RECT 8.005 2.015 8.335 3.935 ;
      RECT 9.285 2.015 9.615 3.935 ;
      RECT 10.565 2.015 10.895 3.935 ;
      RECT 11.845 2.015 12.175 3.935 ;
      RECT 13.125 2.015 13.455 3.935 ;
      RECT 14.405 2.015 14.735 3.935 ;
      RECT 15.685 2.015 16.015 3.935 ;
      RECT 16.965 2.015 17.295 3.935 ;
      RECT 18.245 2.015 18.575 3.935 ;
      RECT 19.525 2.015 19.855 3.935 ;
      RECT 20.805 2.015 21.135 3.935 ;
      RECT 22.085 2.015 22.415 3.935 ;
      RECT 23.365 2.015 23.695 3.935 ;
      RECT 24.645 2.015 24.975 3.935 ;
      RECT 25.925 2.015 26.255 3.935 ;
      RECT 27.205 2.015 27.535 3.935 ;
      RECT 28.485 2.015 28.815 3.935 ;
      RECT 29.765 2.015 30.095 3.935 ;
      RECT 31.045 2.015 31.375 3.935 ;
      RECT 32.325 2.015 32.655 3.935 ;
      RECT 33.605 2.015 33.935 3.935 ;
      RECT 34.885 2.015 35.215 3.935 ;
      RECT 36.165 2.015 36.495 3.935 ;
      RECT 37.445 2.015 37.775 3.935 ;
      RECT 38.725 2.015 39.055 3.935 ;
      RECT 40.005 2.015 40.335 3.935 ;
      RECT 41.285 2.015 41.615 3.935 ;
      RECT 42.565 2.015 42.895 3.935 ;
      RECT 43.845 2.015 44.175 3.935 ;
      RECT 45.125 2.015 45.455 3.935 ;
      RECT 46.405 2.015 46.735 3.935 ;
      RECT 47.685 2.015 48.015 3.935 ;
      RECT 17.605 4.195 17.935 4.525 ;
      RECT 18.885 4.195 19.215 4.525 ;
      RECT 20.165 4.195 20.495 4.525 ;
      RECT 21.445 4.195 21.775 4.525 ;
      RECT 22.725 4.195 23.055 4.525 ;
      RECT 24.005 4.195 24.335 4.525 ;
      RECT 25.285 4.195 25.615 4.525 ;
      RECT 26.565 4.195 26.895 4.525 ;
      RECT 27.845 4.195 28.175 4.525 ;
      RECT 29.125 4.195 29.455 4.525 ;
      RECT 30.405 4.195 30.735 4.525 ;
      RECT 31.685 4.195 32.015 4.525 ;
      RECT 0.125 0.625 0.625 5.325 ;
      RECT 2.245 4.195 2.575 5.325 ;
      RECT 3.525 4.195 3.855 5.325 ;
      RECT 4.805 4.195 5.135 5.325 ;
      RECT 6.085 4.195 6.415 5.325 ;
      RECT 7.365 4.195 7.695 5.325 ;
      RECT 8.645 4.195 8.975 5.325 ;
      RECT 9.925 4.195 10.255 5.325 ;
      RECT 11.205 4.195 11.535 5.325 ;
      RECT 12.485 4.195 12.815 5.325 ;
      RECT 13.765 4.195 14.095 5.325 ;
      RECT 15.045 4.195 15.375 5.325 ;
      RECT 16.325 4.195 16.655 5.325 ;
      RECT 32.965 4.195 33.295 5.325 ;
      RECT 34.245 4.195 34.575 5.325 ;
      RECT 35.525 4.195 35.855 5.325 ;
      RECT 36.805 4.195 37.135 5.325 ;
      RECT 38.085 4.195 38.415 5.325 ;
      RECT 39.365 4.195 39.695 5.325 ;
      RECT 40.645 4.195 40.975 5.325 ;
      RECT 41.925 4.195 42.255 5.325 ;
      RECT 43.205 4.195 43.535 5.325 ;
      RECT 44.485 4.195 44.815 5.325 ;
      RECT 45.765 4.195 46.095 5.325 ;
      RECT 47.045 4.195 47.375 5.325 ;
      RECT 0.125 5.325 48.995 5.825 ;
      RECT 48.995 0.625 49.495 5.825 ;
      RECT 0.125 0.125 49.495 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 3.975 ;
      RECT 2.905 1.975 3.195 3.975 ;
      RECT 4.185 1.975 4.475 3.975 ;
      RECT 5.465 1.975 5.755 3.975 ;
      RECT 6.745 1.975 7.035 3.975 ;
      RECT 8.025 1.975 8.315 3.975 ;
      RECT 9.305 1.975 9.595 3.975 ;
      RECT 10.585 1.975 10.875 3.975 ;
      RECT 11.865 1.975 12.155 3.975 ;
      RECT 13.145 1.975 13.435 3.975 ;
      RECT 14.425 1.975 14.715 3.975 ;
      RECT 15.705 1.975 15.995 3.975 ;
      RECT 16.985 1.975 17.275 3.975 ;
      RECT 18.265 1.975 18.555 3.975 ;
      RECT 19.545 1.975 19.835 3.975 ;
      RECT 20.825 1.975 21.115 3.975 ;
      RECT 22.105 1.975 22.395 3.975 ;
      RECT 23.385 1.975 23.675 3.975 ;
      RECT 25.945 1.975 26.235 3.975 ;
      RECT 27.225 1.975 27.515 3.975 ;
      RECT 28.505 1.975 28.795 3.975 ;
      RECT 29.785 1.975 30.075 3.975 ;
      RECT 31.065 1.975 31.355 3.975 ;
      RECT 32.345 1.975 32.635 3.975 ;
      RECT 33.625 1.975 33.915 3.975 ;
      RECT 34.905 1.975 35.195 3.975 ;
      RECT 36.185 1.975 36.475 3.975 ;
      RECT 37.465 1.975 37.755 3.975 ;
      RECT 38.745 1.975 39.035 3.975 ;
      RECT 40.025 1.975 40.315 3.975 ;
      RECT 41.305 1.975 41.595 3.975 ;
      RECT 42.585 1.975 42.875 3.975 ;
      RECT 43.865 1.975 44.155 3.975 ;
      RECT 45.145 1.975 45.435 3.975 ;
      RECT 46.425 1.975 46.715 3.975 ;
      RECT 47.705 1.975 47.995 3.975 ;
      RECT 24.665 1.975 24.955 4.215 ;
  END
END mirror_n_1to2to3_w2_l1

END LIBRARY
