VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n_w10_l4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_n_w10_l4 0 0 ;
  SIZE 54.900 BY 13.950 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.325 12.215 42.575 12.505 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 20.885 1.445 34.015 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.335 53.430 5.335 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 5.475 53.430 8.475 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 8.615 53.430 11.615 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 54.775 0.625 ;
      LAYER met1 ;
        RECT 0.125 13.325 54.775 13.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 13.325 ;
      LAYER met1 ;
        RECT 54.275 0.625 54.775 13.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 20.865 1.425 21.195 1.755 ;
      RECT 25.145 1.425 25.475 1.755 ;
      RECT 29.425 1.425 29.755 1.755 ;
      RECT 33.705 1.425 34.035 1.755 ;
      RECT 1.605 2.015 1.935 11.935 ;
      RECT 5.885 2.015 6.215 11.935 ;
      RECT 10.165 2.015 10.495 11.935 ;
      RECT 14.445 2.015 14.775 11.935 ;
      RECT 18.725 2.015 19.055 11.935 ;
      RECT 23.005 2.015 23.335 11.935 ;
      RECT 27.285 2.015 27.615 11.935 ;
      RECT 31.565 2.015 31.895 11.935 ;
      RECT 35.845 2.015 36.175 11.935 ;
      RECT 40.125 2.015 40.455 11.935 ;
      RECT 44.405 2.015 44.735 11.935 ;
      RECT 48.685 2.015 49.015 11.935 ;
      RECT 52.965 2.015 53.295 11.935 ;
      RECT 12.305 12.195 12.635 12.525 ;
      RECT 16.585 12.195 16.915 12.525 ;
      RECT 37.985 12.195 38.315 12.525 ;
      RECT 42.265 12.195 42.595 12.525 ;
      RECT 0.125 0.625 0.625 13.325 ;
      RECT 3.745 12.195 4.075 13.325 ;
      RECT 8.025 12.195 8.355 13.325 ;
      RECT 46.545 12.195 46.875 13.325 ;
      RECT 50.825 12.195 51.155 13.325 ;
      RECT 0.125 13.325 54.275 13.825 ;
      RECT 54.275 0.625 54.775 13.825 ;
      RECT 0.125 0.125 54.775 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 11.975 ;
      RECT 5.905 1.975 6.195 11.975 ;
      RECT 10.185 1.975 10.475 11.975 ;
      RECT 14.465 1.975 14.755 11.975 ;
      RECT 18.745 1.975 19.035 11.975 ;
      RECT 23.025 1.975 23.315 11.975 ;
      RECT 27.305 1.975 27.595 11.975 ;
      RECT 31.585 1.975 31.875 11.975 ;
      RECT 35.865 1.975 36.155 11.975 ;
      RECT 40.145 1.975 40.435 11.975 ;
      RECT 44.425 1.975 44.715 11.975 ;
      RECT 48.705 1.975 48.995 11.975 ;
      RECT 52.985 1.975 53.275 11.975 ;
  END
END diffpair_n_w10_l4

END LIBRARY
