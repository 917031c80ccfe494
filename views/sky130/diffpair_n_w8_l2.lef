VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n_w8_l2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_n_w8_l2 0 0 ;
  SIZE 30.900 BY 11.950 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.325 10.215 23.575 10.505 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.885 1.445 19.015 1.735 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 2.025 29.430 4.565 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 4.705 29.430 7.245 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.470 7.385 29.430 9.925 ;
    END
  END DB
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 30.775 0.625 ;
      LAYER met1 ;
        RECT 0.125 11.325 30.775 11.825 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 11.325 ;
      LAYER met1 ;
        RECT 30.275 0.625 30.775 11.325 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 11.865 1.425 12.195 1.755 ;
      RECT 14.145 1.425 14.475 1.755 ;
      RECT 16.425 1.425 16.755 1.755 ;
      RECT 18.705 1.425 19.035 1.755 ;
      RECT 1.605 2.015 1.935 9.935 ;
      RECT 3.885 2.015 4.215 9.935 ;
      RECT 6.165 2.015 6.495 9.935 ;
      RECT 8.445 2.015 8.775 9.935 ;
      RECT 10.725 2.015 11.055 9.935 ;
      RECT 13.005 2.015 13.335 9.935 ;
      RECT 15.285 2.015 15.615 9.935 ;
      RECT 17.565 2.015 17.895 9.935 ;
      RECT 19.845 2.015 20.175 9.935 ;
      RECT 22.125 2.015 22.455 9.935 ;
      RECT 24.405 2.015 24.735 9.935 ;
      RECT 26.685 2.015 27.015 9.935 ;
      RECT 28.965 2.015 29.295 9.935 ;
      RECT 7.305 10.195 7.635 10.525 ;
      RECT 9.585 10.195 9.915 10.525 ;
      RECT 20.985 10.195 21.315 10.525 ;
      RECT 23.265 10.195 23.595 10.525 ;
      RECT 0.125 0.625 0.625 11.325 ;
      RECT 2.745 10.195 3.075 11.325 ;
      RECT 5.025 10.195 5.355 11.325 ;
      RECT 25.545 10.195 25.875 11.325 ;
      RECT 27.825 10.195 28.155 11.325 ;
      RECT 0.125 11.325 30.275 11.825 ;
      RECT 30.275 0.625 30.775 11.825 ;
      RECT 0.125 0.125 30.775 0.625 ;
    LAYER met1 ;
      RECT 1.625 1.975 1.915 9.975 ;
      RECT 3.905 1.975 4.195 9.975 ;
      RECT 6.185 1.975 6.475 9.975 ;
      RECT 8.465 1.975 8.755 9.975 ;
      RECT 10.745 1.975 11.035 9.975 ;
      RECT 13.025 1.975 13.315 9.975 ;
      RECT 15.305 1.975 15.595 9.975 ;
      RECT 17.585 1.975 17.875 9.975 ;
      RECT 19.865 1.975 20.155 9.975 ;
      RECT 22.145 1.975 22.435 9.975 ;
      RECT 24.425 1.975 24.715 9.975 ;
      RECT 26.705 1.975 26.995 9.975 ;
      RECT 28.985 1.975 29.275 9.975 ;
  END
END diffpair_n_w8_l2

END LIBRARY
