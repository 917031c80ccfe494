VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring_mirror_n_1to3_w4_l2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guardring_mirror_n_1to3_w4_l2 0 0 ;
  SIZE 58.120 BY 12.365 ;
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.560 1.560 56.560 2.060 ;
      LAYER met1 ;
        RECT 1.560 10.305 56.560 10.805 ;
      LAYER met1 ;
        RECT 1.560 2.060 2.060 10.305 ;
      LAYER met1 ;
        RECT 56.060 2.060 56.560 10.305 ;
      LAYER met1 ;
        RECT 2.060 2.835 2.335 9.535 ;
      LAYER met1 ;
        RECT 2.335 2.335 55.785 2.835 ;
      LAYER met1 ;
        RECT 2.335 9.535 55.785 10.035 ;
      LAYER met1 ;
        RECT 2.335 2.835 2.835 9.535 ;
      LAYER met1 ;
        RECT 55.285 2.835 55.785 9.535 ;
    END
  END SUB
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 57.940 0.680 ;
      LAYER met1 ;
        RECT 0.180 11.685 57.940 12.185 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 11.685 ;
      LAYER met1 ;
        RECT 57.440 0.680 57.940 11.685 ;
    END
  END VDD
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 6.925 54.440 8.130 ;
      LAYER met1 ;
        RECT 20.935 8.425 37.185 8.715 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 4.235 54.440 5.440 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 5.580 54.440 6.785 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT 3.815 4.225 4.145 8.145 ;
      RECT 6.095 4.225 6.425 8.145 ;
      RECT 8.375 4.225 8.705 8.145 ;
      RECT 10.655 4.225 10.985 8.145 ;
      RECT 12.935 4.225 13.265 8.145 ;
      RECT 15.215 4.225 15.545 8.145 ;
      RECT 17.495 4.225 17.825 8.145 ;
      RECT 19.775 4.225 20.105 8.145 ;
      RECT 22.055 4.225 22.385 8.145 ;
      RECT 24.335 4.225 24.665 8.145 ;
      RECT 26.615 4.225 26.945 8.145 ;
      RECT 28.895 4.225 29.225 8.145 ;
      RECT 31.175 4.225 31.505 8.145 ;
      RECT 33.455 4.225 33.785 8.145 ;
      RECT 35.735 4.225 36.065 8.145 ;
      RECT 38.015 4.225 38.345 8.145 ;
      RECT 40.295 4.225 40.625 8.145 ;
      RECT 42.575 4.225 42.905 8.145 ;
      RECT 44.855 4.225 45.185 8.145 ;
      RECT 47.135 4.225 47.465 8.145 ;
      RECT 49.415 4.225 49.745 8.145 ;
      RECT 51.695 4.225 52.025 8.145 ;
      RECT 53.975 4.225 54.305 8.145 ;
      RECT 20.915 8.405 21.245 8.735 ;
      RECT 23.195 8.405 23.525 8.735 ;
      RECT 25.475 8.405 25.805 8.735 ;
      RECT 27.755 8.405 28.085 8.735 ;
      RECT 30.035 8.405 30.365 8.735 ;
      RECT 32.315 8.405 32.645 8.735 ;
      RECT 34.595 8.405 34.925 8.735 ;
      RECT 36.875 8.405 37.205 8.735 ;
      RECT 2.335 2.835 2.835 9.535 ;
      RECT 4.955 8.405 5.285 9.535 ;
      RECT 7.235 8.405 7.565 9.535 ;
      RECT 9.515 8.405 9.845 9.535 ;
      RECT 11.795 8.405 12.125 9.535 ;
      RECT 14.075 8.405 14.405 9.535 ;
      RECT 16.355 8.405 16.685 9.535 ;
      RECT 18.635 8.405 18.965 9.535 ;
      RECT 39.155 8.405 39.485 9.535 ;
      RECT 41.435 8.405 41.765 9.535 ;
      RECT 43.715 8.405 44.045 9.535 ;
      RECT 45.995 8.405 46.325 9.535 ;
      RECT 48.275 8.405 48.605 9.535 ;
      RECT 50.555 8.405 50.885 9.535 ;
      RECT 52.835 8.405 53.165 9.535 ;
      RECT 2.335 9.535 55.285 10.035 ;
      RECT 55.285 2.835 55.785 10.035 ;
      RECT 2.335 2.335 55.785 2.835 ;
      RECT 1.560 2.060 2.060 10.305 ;
      RECT 1.560 10.305 56.060 10.805 ;
      RECT 56.060 2.060 56.560 10.805 ;
      RECT 1.560 1.560 56.560 2.060 ;
      RECT 0.180 0.680 0.680 11.685 ;
      RECT 0.180 11.685 57.440 12.185 ;
      RECT 57.440 0.680 57.940 12.185 ;
      RECT 0.180 0.180 57.940 0.680 ;
    LAYER met1 ;
      RECT 3.835 4.185 4.125 8.185 ;
      RECT 6.115 4.185 6.405 8.185 ;
      RECT 8.395 4.185 8.685 8.185 ;
      RECT 10.675 4.185 10.965 8.185 ;
      RECT 12.955 4.185 13.245 8.185 ;
      RECT 15.235 4.185 15.525 8.185 ;
      RECT 17.515 4.185 17.805 8.185 ;
      RECT 19.795 4.185 20.085 8.185 ;
      RECT 22.075 4.185 22.365 8.185 ;
      RECT 24.355 4.185 24.645 8.185 ;
      RECT 26.635 4.185 26.925 8.185 ;
      RECT 31.195 4.185 31.485 8.185 ;
      RECT 33.475 4.185 33.765 8.185 ;
      RECT 35.755 4.185 36.045 8.185 ;
      RECT 38.035 4.185 38.325 8.185 ;
      RECT 40.315 4.185 40.605 8.185 ;
      RECT 42.595 4.185 42.885 8.185 ;
      RECT 44.875 4.185 45.165 8.185 ;
      RECT 47.155 4.185 47.445 8.185 ;
      RECT 49.435 4.185 49.725 8.185 ;
      RECT 51.715 4.185 52.005 8.185 ;
      RECT 53.995 4.185 54.285 8.185 ;
      RECT 28.915 4.185 29.205 8.425 ;
  END
END guardring_mirror_n_1to3_w4_l2

END LIBRARY
