VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_1to1_w1p55_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_1to1_w1p55_l0p5 0 0 ;
  SIZE 19.140 BY 5.500 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.085 17.670 3.475 ;
      LAYER met1 ;
        RECT 8.255 3.765 10.885 4.055 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 17.670 2.415 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.555 17.670 2.945 ;
    END
  END S
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 19.015 0.625 ;
      LAYER met1 ;
        RECT 0.125 4.875 19.015 5.375 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 4.875 ;
      LAYER met1 ;
        RECT 18.515 0.625 19.015 4.875 ;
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
      RECT 10.185 2.015 10.515 3.485 ;
      RECT 10.965 2.015 11.295 3.485 ;
      RECT 11.745 2.015 12.075 3.485 ;
      RECT 12.525 2.015 12.855 3.485 ;
      RECT 13.305 2.015 13.635 3.485 ;
      RECT 14.085 2.015 14.415 3.485 ;
      RECT 14.865 2.015 15.195 3.485 ;
      RECT 15.645 2.015 15.975 3.485 ;
      RECT 16.425 2.015 16.755 3.485 ;
      RECT 17.205 2.015 17.535 3.485 ;
      RECT 8.235 3.745 8.565 4.075 ;
      RECT 9.015 3.745 9.345 4.075 ;
      RECT 9.795 3.745 10.125 4.075 ;
      RECT 10.575 3.745 10.905 4.075 ;
      RECT 0.125 0.625 0.625 4.875 ;
      RECT 1.995 3.745 2.325 4.875 ;
      RECT 2.775 3.745 3.105 4.875 ;
      RECT 3.555 3.745 3.885 4.875 ;
      RECT 4.335 3.745 4.665 4.875 ;
      RECT 5.115 3.745 5.445 4.875 ;
      RECT 5.895 3.745 6.225 4.875 ;
      RECT 6.675 3.745 7.005 4.875 ;
      RECT 7.455 3.745 7.785 4.875 ;
      RECT 11.355 3.745 11.685 4.875 ;
      RECT 12.135 3.745 12.465 4.875 ;
      RECT 12.915 3.745 13.245 4.875 ;
      RECT 13.695 3.745 14.025 4.875 ;
      RECT 14.475 3.745 14.805 4.875 ;
      RECT 15.255 3.745 15.585 4.875 ;
      RECT 16.035 3.745 16.365 4.875 ;
      RECT 16.815 3.745 17.145 4.875 ;
      RECT 0.125 4.875 18.515 5.375 ;
      RECT 18.515 0.625 19.015 5.375 ;
      RECT 0.125 0.125 19.015 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 3.525 ;
      RECT 2.405 1.975 2.695 3.525 ;
      RECT 3.185 1.975 3.475 3.525 ;
      RECT 3.965 1.975 4.255 3.525 ;
      RECT 4.745 1.975 5.035 3.525 ;
      RECT 5.525 1.975 5.815 3.525 ;
      RECT 6.305 1.975 6.595 3.525 ;
      RECT 7.085 1.975 7.375 3.525 ;
      RECT 7.865 1.975 8.155 3.525 ;
      RECT 8.645 1.975 8.935 3.525 ;
      RECT 10.205 1.975 10.495 3.525 ;
      RECT 10.985 1.975 11.275 3.525 ;
      RECT 11.765 1.975 12.055 3.525 ;
      RECT 12.545 1.975 12.835 3.525 ;
      RECT 13.325 1.975 13.615 3.525 ;
      RECT 14.105 1.975 14.395 3.525 ;
      RECT 14.885 1.975 15.175 3.525 ;
      RECT 15.665 1.975 15.955 3.525 ;
      RECT 16.445 1.975 16.735 3.525 ;
      RECT 17.225 1.975 17.515 3.525 ;
      RECT 9.425 1.975 9.715 3.765 ;
  END
END mirror_n_1to1_w1p55_l0p5

END LIBRARY
