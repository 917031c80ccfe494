VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_1to2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_1to2 0 0 ;
  SIZE 54.900 BY 15.950 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.605 14.215 43.295 14.505 ;
      LAYER met2 ;
        RECT 27.150 8.275 27.750 8.595 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.310 7.355 46.590 7.675 ;
    END
  END S
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.590 7.815 40.310 8.135 ;
    END
  END D1
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 54.775 0.625 ;
      LAYER met1 ;
        RECT 0.125 15.325 54.775 15.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 15.325 ;
      LAYER met1 ;
        RECT 54.275 0.625 54.775 15.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.605 2.015 1.935 13.935 ;
      RECT 7.885 2.015 8.215 13.935 ;
      RECT 8.445 2.015 8.775 13.935 ;
      RECT 14.725 2.015 15.055 13.935 ;
      RECT 21.005 2.015 21.335 13.935 ;
      RECT 27.285 2.015 27.615 13.935 ;
      RECT 33.565 2.015 33.895 13.935 ;
      RECT 39.845 2.015 40.175 13.935 ;
      RECT 46.125 2.015 46.455 13.935 ;
      RECT 46.685 2.015 47.015 13.935 ;
      RECT 52.965 2.015 53.295 13.935 ;
      RECT 11.585 14.195 11.915 14.525 ;
      RECT 17.865 14.195 18.195 14.525 ;
      RECT 24.145 14.195 24.475 14.525 ;
      RECT 30.425 14.195 30.755 14.525 ;
      RECT 36.705 14.195 37.035 14.525 ;
      RECT 42.985 14.195 43.315 14.525 ;
      RECT 0.125 0.625 0.625 15.325 ;
      RECT 4.745 14.195 5.075 15.325 ;
      RECT 49.825 14.195 50.155 15.325 ;
      RECT 0.125 15.325 54.275 15.825 ;
      RECT 54.275 0.625 54.775 15.825 ;
      RECT 0.125 0.125 54.775 0.625 ;
    LAYER met1 ;
      RECT 8.465 1.975 8.755 13.975 ;
      RECT 14.745 1.975 15.035 13.975 ;
      RECT 21.025 1.975 21.315 13.975 ;
      RECT 33.585 1.975 33.875 13.975 ;
      RECT 39.865 1.975 40.155 13.975 ;
      RECT 46.145 1.975 46.435 13.975 ;
      RECT 27.305 1.975 27.595 14.215 ;
      RECT 1.625 0.625 1.915 15.325 ;
      RECT 7.905 0.625 8.195 15.325 ;
      RECT 46.705 0.625 46.995 15.325 ;
      RECT 52.985 0.625 53.275 15.325 ;
  END
END mirror_1to2

END LIBRARY
