VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring_pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guardring_pair 0 0 ;
  SIZE 16.755 BY 12.365 ;
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.335 2.335 14.425 2.835 ;
      LAYER met1 ;
        RECT 2.335 9.535 14.425 10.035 ;
      LAYER met1 ;
        RECT 2.335 2.835 2.835 9.535 ;
      LAYER met1 ;
        RECT 13.925 2.835 14.425 9.535 ;
    END
  END SUB
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 16.575 0.680 ;
      LAYER met1 ;
        RECT 0.180 11.685 16.575 12.185 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 11.685 ;
      LAYER met1 ;
        RECT 16.075 0.680 16.575 11.685 ;
    END
  END VDD
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.315 8.425 10.445 8.715 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.595 3.655 9.165 3.945 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.520 5.565 11.240 5.885 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.800 6.025 9.960 6.345 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.080 6.485 8.680 6.805 ;
    END
  END DB
  OBS
    LAYER li1 ;
      RECT 7.575 3.635 7.905 3.965 ;
      RECT 8.855 3.635 9.185 3.965 ;
      RECT 3.815 4.225 4.145 8.145 ;
      RECT 5.095 4.225 5.425 8.145 ;
      RECT 5.655 4.225 5.985 8.145 ;
      RECT 6.935 4.225 7.265 8.145 ;
      RECT 8.215 4.225 8.545 8.145 ;
      RECT 9.495 4.225 9.825 8.145 ;
      RECT 10.775 4.225 11.105 8.145 ;
      RECT 11.335 4.225 11.665 8.145 ;
      RECT 12.615 4.225 12.945 8.145 ;
      RECT 6.295 8.405 6.625 8.735 ;
      RECT 10.135 8.405 10.465 8.735 ;
      RECT 2.335 2.835 2.835 9.535 ;
      RECT 4.455 8.405 4.785 9.535 ;
      RECT 11.975 8.405 12.305 9.535 ;
      RECT 2.335 9.535 13.925 10.035 ;
      RECT 13.925 2.835 14.425 10.035 ;
      RECT 2.335 2.335 14.425 2.835 ;
      RECT 1.560 2.060 2.060 10.305 ;
      RECT 1.560 10.305 14.695 10.805 ;
      RECT 14.695 2.060 15.195 10.805 ;
      RECT 1.560 1.560 15.195 2.060 ;
      RECT 0.180 0.680 0.680 11.685 ;
      RECT 0.180 11.685 16.075 12.185 ;
      RECT 16.075 0.680 16.575 12.185 ;
      RECT 0.180 0.180 16.575 0.680 ;
    LAYER met1 ;
      RECT 5.675 4.185 5.965 8.185 ;
      RECT 6.955 4.185 7.245 8.185 ;
      RECT 8.235 4.185 8.525 8.185 ;
      RECT 9.515 4.185 9.805 8.185 ;
      RECT 10.795 4.185 11.085 8.185 ;
      RECT 3.835 2.835 4.125 9.535 ;
      RECT 5.115 2.835 5.405 9.535 ;
      RECT 11.355 2.835 11.645 9.535 ;
      RECT 12.635 2.835 12.925 9.535 ;
      RECT 1.560 2.060 2.060 10.305 ;
      RECT 1.560 10.305 14.695 10.805 ;
      RECT 14.695 2.060 15.195 10.805 ;
      RECT 1.560 1.560 15.195 2.060 ;
  END
END guardring_pair

END LIBRARY
