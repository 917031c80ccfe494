VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_1to2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_1to2 0 0 ;
  SIZE 66.340 BY 15.950 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 9.615 64.870 12.615 ;
      LAYER met1 ;
        RECT 17.325 14.215 49.015 14.505 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 3.335 64.870 6.335 ;
    END
  END S
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 6.475 64.870 9.475 ;
    END
  END D1
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 66.215 0.625 ;
      LAYER met1 ;
        RECT 0.125 15.325 66.215 15.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 15.325 ;
      LAYER met1 ;
        RECT 65.715 0.625 66.215 15.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.605 2.015 1.935 13.935 ;
      RECT 7.885 2.015 8.215 13.935 ;
      RECT 14.165 2.015 14.495 13.935 ;
      RECT 20.445 2.015 20.775 13.935 ;
      RECT 26.725 2.015 27.055 13.935 ;
      RECT 33.005 2.015 33.335 13.935 ;
      RECT 39.285 2.015 39.615 13.935 ;
      RECT 45.565 2.015 45.895 13.935 ;
      RECT 51.845 2.015 52.175 13.935 ;
      RECT 58.125 2.015 58.455 13.935 ;
      RECT 64.405 2.015 64.735 13.935 ;
      RECT 17.305 14.195 17.635 14.525 ;
      RECT 23.585 14.195 23.915 14.525 ;
      RECT 29.865 14.195 30.195 14.525 ;
      RECT 36.145 14.195 36.475 14.525 ;
      RECT 42.425 14.195 42.755 14.525 ;
      RECT 48.705 14.195 49.035 14.525 ;
      RECT 0.125 0.625 0.625 15.325 ;
      RECT 4.745 14.195 5.075 15.325 ;
      RECT 11.025 14.195 11.355 15.325 ;
      RECT 54.985 14.195 55.315 15.325 ;
      RECT 61.265 14.195 61.595 15.325 ;
      RECT 0.125 15.325 65.715 15.825 ;
      RECT 65.715 0.625 66.215 15.825 ;
      RECT 0.125 0.125 66.215 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 13.975 ;
      RECT 7.905 1.975 8.195 13.975 ;
      RECT 14.185 1.975 14.475 13.975 ;
      RECT 20.465 1.975 20.755 13.975 ;
      RECT 26.745 1.975 27.035 13.975 ;
      RECT 39.305 1.975 39.595 13.975 ;
      RECT 45.585 1.975 45.875 13.975 ;
      RECT 51.865 1.975 52.155 13.975 ;
      RECT 58.145 1.975 58.435 13.975 ;
      RECT 64.425 1.975 64.715 13.975 ;
      RECT 33.025 1.975 33.315 14.215 ;
  END
END mirror_1to2

END LIBRARY
