VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rarray_2k_a2_b2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray_2k_a2_b2 0 0 ;
  SIZE 188.030 BY 39.100 ;
  PIN AP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.440 0.925 48.440 1.725 ;
    END
  END AP
  PIN BP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.490 0.925 79.490 1.725 ;
    END
  END BP
  PIN BN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 108.540 0.925 110.540 1.725 ;
    END
  END BN
  PIN AN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 139.590 0.925 141.590 1.725 ;
    END
  END AN
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 187.905 0.625 ;
      LAYER met1 ;
        RECT 0.125 38.475 187.905 38.975 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 38.475 ;
      LAYER met1 ;
        RECT 187.405 0.625 187.905 38.475 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.105 2.025 6.835 4.185 ;
      RECT 7.315 2.025 13.045 4.185 ;
      RECT 13.525 2.025 19.255 4.185 ;
      RECT 19.735 2.025 25.465 4.185 ;
      RECT 25.945 2.025 31.675 4.185 ;
      RECT 32.155 2.025 37.885 4.185 ;
      RECT 38.365 2.025 44.095 4.185 ;
      RECT 44.575 2.025 50.305 4.185 ;
      RECT 50.785 2.025 56.515 4.185 ;
      RECT 56.995 2.025 62.725 4.185 ;
      RECT 63.205 2.025 68.935 4.185 ;
      RECT 69.415 2.025 75.145 4.185 ;
      RECT 75.625 2.025 81.355 4.185 ;
      RECT 81.835 2.025 87.565 4.185 ;
      RECT 88.045 2.025 93.775 4.185 ;
      RECT 94.255 2.025 99.985 4.185 ;
      RECT 100.465 2.025 106.195 4.185 ;
      RECT 106.675 2.025 112.405 4.185 ;
      RECT 112.885 2.025 118.615 4.185 ;
      RECT 119.095 2.025 124.825 4.185 ;
      RECT 125.305 2.025 131.035 4.185 ;
      RECT 131.515 2.025 137.245 4.185 ;
      RECT 137.725 2.025 143.455 4.185 ;
      RECT 143.935 2.025 149.665 4.185 ;
      RECT 150.145 2.025 155.875 4.185 ;
      RECT 156.355 2.025 162.085 4.185 ;
      RECT 162.565 2.025 168.295 4.185 ;
      RECT 168.775 2.025 174.505 4.185 ;
      RECT 174.985 2.025 180.715 4.185 ;
      RECT 181.195 2.025 186.925 4.185 ;
      RECT 1.105 32.445 6.835 34.605 ;
      RECT 7.315 32.445 13.045 34.605 ;
      RECT 13.525 32.445 19.255 34.605 ;
      RECT 19.735 32.445 25.465 34.605 ;
      RECT 25.945 32.445 31.675 34.605 ;
      RECT 32.155 32.445 37.885 34.605 ;
      RECT 38.365 32.445 44.095 34.605 ;
      RECT 44.575 32.445 50.305 34.605 ;
      RECT 50.785 32.445 56.515 34.605 ;
      RECT 56.995 32.445 62.725 34.605 ;
      RECT 63.205 32.445 68.935 34.605 ;
      RECT 69.415 32.445 75.145 34.605 ;
      RECT 75.625 32.445 81.355 34.605 ;
      RECT 81.835 32.445 87.565 34.605 ;
      RECT 88.045 32.445 93.775 34.605 ;
      RECT 94.255 32.445 99.985 34.605 ;
      RECT 100.465 32.445 106.195 34.605 ;
      RECT 106.675 32.445 112.405 34.605 ;
      RECT 112.885 32.445 118.615 34.605 ;
      RECT 119.095 32.445 124.825 34.605 ;
      RECT 125.305 32.445 131.035 34.605 ;
      RECT 131.515 32.445 137.245 34.605 ;
      RECT 137.725 32.445 143.455 34.605 ;
      RECT 143.935 32.445 149.665 34.605 ;
      RECT 150.145 32.445 155.875 34.605 ;
      RECT 156.355 32.445 162.085 34.605 ;
      RECT 162.565 32.445 168.295 34.605 ;
      RECT 168.775 32.445 174.505 34.605 ;
      RECT 174.985 32.445 180.715 34.605 ;
      RECT 181.195 32.445 186.925 34.605 ;
      RECT 0.125 0.625 0.625 38.475 ;
      RECT 0.125 38.475 187.405 38.975 ;
      RECT 187.405 0.625 187.905 38.975 ;
      RECT 0.125 0.125 187.905 0.625 ;
    LAYER met1 ;
      RECT 1.125 2.085 31.655 4.130 ;
      RECT 15.990 0.625 16.790 2.085 ;
      RECT 32.175 2.085 62.705 4.130 ;
      RECT 47.040 0.925 47.840 2.085 ;
      RECT 63.225 2.085 93.755 4.130 ;
      RECT 78.090 0.925 78.890 2.085 ;
      RECT 94.275 2.085 124.805 4.130 ;
      RECT 109.140 0.925 109.940 2.085 ;
      RECT 125.325 2.085 155.855 4.130 ;
      RECT 140.190 0.925 140.990 2.085 ;
      RECT 156.375 2.085 186.905 4.130 ;
      RECT 171.240 0.625 172.040 2.085 ;
      RECT 47.040 34.545 47.840 35.705 ;
      RECT 32.175 32.500 62.705 34.545 ;
      RECT 140.190 34.545 140.990 35.705 ;
      RECT 125.325 32.500 155.855 34.545 ;
      RECT 78.090 34.545 78.890 38.175 ;
      RECT 63.225 32.500 93.755 34.545 ;
      RECT 109.140 34.545 109.940 38.175 ;
      RECT 94.275 32.500 124.805 34.545 ;
      RECT 15.990 34.545 16.790 38.475 ;
      RECT 1.125 32.500 31.655 34.545 ;
      RECT 171.240 34.545 172.040 38.475 ;
      RECT 156.375 32.500 186.905 34.545 ;
    LAYER met2 ;
      RECT 47.040 34.905 140.990 36.975 ;
      RECT 78.090 37.375 109.940 38.175 ;
  END
END rarray_2k_a2_b2

END LIBRARY
