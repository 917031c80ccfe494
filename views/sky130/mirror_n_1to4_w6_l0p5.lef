VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_1to4_w6_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_1to4_w6_l0p5 0 0 ;
  SIZE 16.020 BY 9.950 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 6.050 14.550 7.920 ;
      LAYER met1 ;
        RECT 4.355 8.215 11.665 8.505 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.030 14.550 3.900 ;
    END
  END S
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 4.040 14.550 5.910 ;
    END
  END D1
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 15.895 0.625 ;
      LAYER met1 ;
        RECT 0.125 9.325 15.895 9.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 9.325 ;
      LAYER met1 ;
        RECT 15.395 0.625 15.895 9.325 ;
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
      RECT 4.335 8.195 4.665 8.525 ;
      RECT 5.115 8.195 5.445 8.525 ;
      RECT 5.895 8.195 6.225 8.525 ;
      RECT 6.675 8.195 7.005 8.525 ;
      RECT 7.455 8.195 7.785 8.525 ;
      RECT 8.235 8.195 8.565 8.525 ;
      RECT 9.015 8.195 9.345 8.525 ;
      RECT 9.795 8.195 10.125 8.525 ;
      RECT 10.575 8.195 10.905 8.525 ;
      RECT 11.355 8.195 11.685 8.525 ;
      RECT 0.125 0.625 0.625 9.325 ;
      RECT 1.995 8.195 2.325 9.325 ;
      RECT 2.775 8.195 3.105 9.325 ;
      RECT 3.555 8.195 3.885 9.325 ;
      RECT 12.135 8.195 12.465 9.325 ;
      RECT 12.915 8.195 13.245 9.325 ;
      RECT 13.695 8.195 14.025 9.325 ;
      RECT 0.125 9.325 15.395 9.825 ;
      RECT 15.395 0.625 15.895 9.825 ;
      RECT 0.125 0.125 15.895 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 7.975 ;
      RECT 2.405 1.975 2.695 7.975 ;
      RECT 3.185 1.975 3.475 7.975 ;
      RECT 3.965 1.975 4.255 7.975 ;
      RECT 4.745 1.975 5.035 7.975 ;
      RECT 5.525 1.975 5.815 7.975 ;
      RECT 6.305 1.975 6.595 7.975 ;
      RECT 7.085 1.975 7.375 7.975 ;
      RECT 8.645 1.975 8.935 7.975 ;
      RECT 9.425 1.975 9.715 7.975 ;
      RECT 10.205 1.975 10.495 7.975 ;
      RECT 10.985 1.975 11.275 7.975 ;
      RECT 11.765 1.975 12.055 7.975 ;
      RECT 12.545 1.975 12.835 7.975 ;
      RECT 13.325 1.975 13.615 7.975 ;
      RECT 14.105 1.975 14.395 7.975 ;
      RECT 7.865 1.975 8.155 8.215 ;
  END
END mirror_n_1to4_w6_l0p5

END LIBRARY
