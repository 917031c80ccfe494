VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring_pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guardring_pair 0 0 ;
  SIZE 25.875 BY 12.365 ;
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.560 1.560 24.315 2.060 ;
      LAYER met1 ;
        RECT 1.560 10.305 24.315 10.805 ;
      LAYER met1 ;
        RECT 1.560 2.060 2.060 10.305 ;
      LAYER met1 ;
        RECT 23.815 2.060 24.315 10.305 ;
      LAYER met1 ;
        RECT 2.060 2.835 2.335 9.535 ;
      LAYER met1 ;
        RECT 2.335 2.335 23.545 2.835 ;
      LAYER met1 ;
        RECT 2.335 9.535 23.545 10.035 ;
      LAYER met1 ;
        RECT 2.335 2.835 2.835 9.535 ;
      LAYER met1 ;
        RECT 23.045 2.835 23.545 9.535 ;
    END
  END SUB
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 25.695 0.680 ;
      LAYER met1 ;
        RECT 0.180 11.685 25.695 12.185 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 11.685 ;
      LAYER met1 ;
        RECT 25.195 0.680 25.695 11.685 ;
    END
  END VDD
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.315 8.425 17.565 8.715 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.875 3.655 15.005 3.945 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 4.235 22.200 5.440 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 5.580 22.200 6.785 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.680 6.925 22.200 8.130 ;
    END
  END DB
  OBS
    LAYER li1 ;
      RECT 10.855 3.635 11.185 3.965 ;
      RECT 12.135 3.635 12.465 3.965 ;
      RECT 13.415 3.635 13.745 3.965 ;
      RECT 14.695 3.635 15.025 3.965 ;
      RECT 3.815 4.225 4.145 8.145 ;
      RECT 5.095 4.225 5.425 8.145 ;
      RECT 6.375 4.225 6.705 8.145 ;
      RECT 7.655 4.225 7.985 8.145 ;
      RECT 8.935 4.225 9.265 8.145 ;
      RECT 10.215 4.225 10.545 8.145 ;
      RECT 11.495 4.225 11.825 8.145 ;
      RECT 12.775 4.225 13.105 8.145 ;
      RECT 14.055 4.225 14.385 8.145 ;
      RECT 15.335 4.225 15.665 8.145 ;
      RECT 16.615 4.225 16.945 8.145 ;
      RECT 17.895 4.225 18.225 8.145 ;
      RECT 19.175 4.225 19.505 8.145 ;
      RECT 20.455 4.225 20.785 8.145 ;
      RECT 21.735 4.225 22.065 8.145 ;
      RECT 8.295 8.405 8.625 8.735 ;
      RECT 9.575 8.405 9.905 8.735 ;
      RECT 15.975 8.405 16.305 8.735 ;
      RECT 17.255 8.405 17.585 8.735 ;
      RECT 2.335 2.835 2.835 9.535 ;
      RECT 4.455 8.405 4.785 9.535 ;
      RECT 5.735 8.405 6.065 9.535 ;
      RECT 7.015 8.405 7.345 9.535 ;
      RECT 18.535 8.405 18.865 9.535 ;
      RECT 19.815 8.405 20.145 9.535 ;
      RECT 21.095 8.405 21.425 9.535 ;
      RECT 2.335 9.535 23.045 10.035 ;
      RECT 23.045 2.835 23.545 10.035 ;
      RECT 2.335 2.335 23.545 2.835 ;
      RECT 1.560 2.060 2.060 10.305 ;
      RECT 1.560 10.305 23.815 10.805 ;
      RECT 23.815 2.060 24.315 10.805 ;
      RECT 1.560 1.560 24.315 2.060 ;
      RECT 0.180 0.680 0.680 11.685 ;
      RECT 0.180 11.685 25.195 12.185 ;
      RECT 25.195 0.680 25.695 12.185 ;
      RECT 0.180 0.180 25.695 0.680 ;
    LAYER met1 ;
      RECT 3.835 4.185 4.125 8.185 ;
      RECT 5.115 4.185 5.405 8.185 ;
      RECT 6.395 4.185 6.685 8.185 ;
      RECT 7.675 4.185 7.965 8.185 ;
      RECT 8.955 4.185 9.245 8.185 ;
      RECT 10.235 4.185 10.525 8.185 ;
      RECT 11.515 4.185 11.805 8.185 ;
      RECT 12.795 4.185 13.085 8.185 ;
      RECT 14.075 4.185 14.365 8.185 ;
      RECT 15.355 4.185 15.645 8.185 ;
      RECT 16.635 4.185 16.925 8.185 ;
      RECT 17.915 4.185 18.205 8.185 ;
      RECT 19.195 4.185 19.485 8.185 ;
      RECT 20.475 4.185 20.765 8.185 ;
      RECT 21.755 4.185 22.045 8.185 ;
  END
END guardring_pair

END LIBRARY
