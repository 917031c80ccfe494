VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_1to4_w6_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_1to4_w6_l0p5 0 0 ;
  SIZE 31.620 BY 9.950 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 6.050 30.150 7.920 ;
      LAYER met1 ;
        RECT 12.155 8.215 19.465 8.505 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.030 30.150 3.900 ;
    END
  END S
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 4.040 30.150 5.910 ;
    END
  END D1
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 31.495 0.625 ;
      LAYER met1 ;
        RECT 0.125 9.325 31.495 9.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 9.325 ;
      LAYER met1 ;
        RECT 30.995 0.625 31.495 9.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.605 2.015 1.935 7.935 ;
      RECT 2.385 2.015 2.715 7.935 ;
      RECT 3.165 2.015 3.495 7.935 ;
      RECT 3.945 2.015 4.275 7.935 ;
      RECT 4.725 2.015 5.055 7.935 ;
      RECT 5.505 2.015 5.835 7.935 ;
      RECT 6.285 2.015 6.615 7.935 ;
      RECT 7.065 2.015 7.395 7.935 ;
      RECT 7.845 2.015 8.175 7.935 ;
      RECT 8.625 2.015 8.955 7.935 ;
      RECT 9.405 2.015 9.735 7.935 ;
      RECT 10.185 2.015 10.515 7.935 ;
      RECT 10.965 2.015 11.295 7.935 ;
      RECT 11.745 2.015 12.075 7.935 ;
      RECT 12.525 2.015 12.855 7.935 ;
      RECT 13.305 2.015 13.635 7.935 ;
      RECT 14.085 2.015 14.415 7.935 ;
      RECT 14.865 2.015 15.195 7.935 ;
      RECT 15.645 2.015 15.975 7.935 ;
      RECT 16.425 2.015 16.755 7.935 ;
      RECT 17.205 2.015 17.535 7.935 ;
      RECT 17.985 2.015 18.315 7.935 ;
      RECT 18.765 2.015 19.095 7.935 ;
      RECT 19.545 2.015 19.875 7.935 ;
      RECT 20.325 2.015 20.655 7.935 ;
      RECT 21.105 2.015 21.435 7.935 ;
      RECT 21.885 2.015 22.215 7.935 ;
      RECT 22.665 2.015 22.995 7.935 ;
      RECT 23.445 2.015 23.775 7.935 ;
      RECT 24.225 2.015 24.555 7.935 ;
      RECT 25.005 2.015 25.335 7.935 ;
      RECT 25.785 2.015 26.115 7.935 ;
      RECT 26.565 2.015 26.895 7.935 ;
      RECT 27.345 2.015 27.675 7.935 ;
      RECT 28.125 2.015 28.455 7.935 ;
      RECT 28.905 2.015 29.235 7.935 ;
      RECT 29.685 2.015 30.015 7.935 ;
      RECT 12.135 8.195 12.465 8.525 ;
      RECT 12.915 8.195 13.245 8.525 ;
      RECT 13.695 8.195 14.025 8.525 ;
      RECT 14.475 8.195 14.805 8.525 ;
      RECT 15.255 8.195 15.585 8.525 ;
      RECT 16.035 8.195 16.365 8.525 ;
      RECT 16.815 8.195 17.145 8.525 ;
      RECT 17.595 8.195 17.925 8.525 ;
      RECT 18.375 8.195 18.705 8.525 ;
      RECT 19.155 8.195 19.485 8.525 ;
      RECT 0.125 0.625 0.625 9.325 ;
      RECT 1.995 8.195 2.325 9.325 ;
      RECT 2.775 8.195 3.105 9.325 ;
      RECT 3.555 8.195 3.885 9.325 ;
      RECT 4.335 8.195 4.665 9.325 ;
      RECT 5.115 8.195 5.445 9.325 ;
      RECT 5.895 8.195 6.225 9.325 ;
      RECT 6.675 8.195 7.005 9.325 ;
      RECT 7.455 8.195 7.785 9.325 ;
      RECT 8.235 8.195 8.565 9.325 ;
      RECT 9.015 8.195 9.345 9.325 ;
      RECT 9.795 8.195 10.125 9.325 ;
      RECT 10.575 8.195 10.905 9.325 ;
      RECT 11.355 8.195 11.685 9.325 ;
      RECT 19.935 8.195 20.265 9.325 ;
      RECT 20.715 8.195 21.045 9.325 ;
      RECT 21.495 8.195 21.825 9.325 ;
      RECT 22.275 8.195 22.605 9.325 ;
      RECT 23.055 8.195 23.385 9.325 ;
      RECT 23.835 8.195 24.165 9.325 ;
      RECT 24.615 8.195 24.945 9.325 ;
      RECT 25.395 8.195 25.725 9.325 ;
      RECT 26.175 8.195 26.505 9.325 ;
      RECT 26.955 8.195 27.285 9.325 ;
      RECT 27.735 8.195 28.065 9.325 ;
      RECT 28.515 8.195 28.845 9.325 ;
      RECT 29.295 8.195 29.625 9.325 ;
      RECT 0.125 9.325 30.995 9.825 ;
      RECT 30.995 0.625 31.495 9.825 ;
      RECT 0.125 0.125 31.495 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 7.975 ;
      RECT 2.405 1.975 2.695 7.975 ;
      RECT 3.185 1.975 3.475 7.975 ;
      RECT 3.965 1.975 4.255 7.975 ;
      RECT 4.745 1.975 5.035 7.975 ;
      RECT 5.525 1.975 5.815 7.975 ;
      RECT 6.305 1.975 6.595 7.975 ;
      RECT 7.085 1.975 7.375 7.975 ;
      RECT 7.865 1.975 8.155 7.975 ;
      RECT 8.645 1.975 8.935 7.975 ;
      RECT 9.425 1.975 9.715 7.975 ;
      RECT 10.205 1.975 10.495 7.975 ;
      RECT 10.985 1.975 11.275 7.975 ;
      RECT 11.765 1.975 12.055 7.975 ;
      RECT 12.545 1.975 12.835 7.975 ;
      RECT 13.325 1.975 13.615 7.975 ;
      RECT 14.105 1.975 14.395 7.975 ;
      RECT 14.885 1.975 15.175 7.975 ;
      RECT 16.445 1.975 16.735 7.975 ;
      RECT 17.225 1.975 17.515 7.975 ;
      RECT 18.005 1.975 18.295 7.975 ;
      RECT 18.785 1.975 19.075 7.975 ;
      RECT 19.565 1.975 19.855 7.975 ;
      RECT 20.345 1.975 20.635 7.975 ;
      RECT 21.125 1.975 21.415 7.975 ;
      RECT 21.905 1.975 22.195 7.975 ;
      RECT 22.685 1.975 22.975 7.975 ;
      RECT 23.465 1.975 23.755 7.975 ;
      RECT 24.245 1.975 24.535 7.975 ;
      RECT 25.025 1.975 25.315 7.975 ;
      RECT 25.805 1.975 26.095 7.975 ;
      RECT 26.585 1.975 26.875 7.975 ;
      RECT 27.365 1.975 27.655 7.975 ;
      RECT 28.145 1.975 28.435 7.975 ;
      RECT 28.925 1.975 29.215 7.975 ;
      RECT 29.705 1.975 29.995 7.975 ;
      RECT 15.665 1.975 15.955 8.215 ;
  END
END mirror_n_1to4_w6_l0p5

END LIBRARY
