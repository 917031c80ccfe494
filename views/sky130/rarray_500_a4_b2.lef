VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rarray_500_a4_b2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray_500_a4_b2 0 0 ;
  SIZE 250.130 BY 16.635 ;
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
        RECT 170.640 0.925 172.640 1.725 ;
    END
  END BN
  PIN AN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 201.690 0.925 203.690 1.725 ;
    END
  END AN
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 250.005 0.625 ;
      LAYER met1 ;
        RECT 0.125 16.010 250.005 16.510 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 16.010 ;
      LAYER met1 ;
        RECT 249.505 0.625 250.005 16.010 ;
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
      RECT 187.405 2.025 193.135 4.185 ;
      RECT 193.615 2.025 199.345 4.185 ;
      RECT 199.825 2.025 205.555 4.185 ;
      RECT 206.035 2.025 211.765 4.185 ;
      RECT 212.245 2.025 217.975 4.185 ;
      RECT 218.455 2.025 224.185 4.185 ;
      RECT 224.665 2.025 230.395 4.185 ;
      RECT 230.875 2.025 236.605 4.185 ;
      RECT 237.085 2.025 242.815 4.185 ;
      RECT 243.295 2.025 249.025 4.185 ;
      RECT 1.105 11.060 6.835 13.220 ;
      RECT 7.315 11.060 13.045 13.220 ;
      RECT 13.525 11.060 19.255 13.220 ;
      RECT 19.735 11.060 25.465 13.220 ;
      RECT 25.945 11.060 31.675 13.220 ;
      RECT 32.155 11.060 37.885 13.220 ;
      RECT 38.365 11.060 44.095 13.220 ;
      RECT 44.575 11.060 50.305 13.220 ;
      RECT 50.785 11.060 56.515 13.220 ;
      RECT 56.995 11.060 62.725 13.220 ;
      RECT 63.205 11.060 68.935 13.220 ;
      RECT 69.415 11.060 75.145 13.220 ;
      RECT 75.625 11.060 81.355 13.220 ;
      RECT 81.835 11.060 87.565 13.220 ;
      RECT 88.045 11.060 93.775 13.220 ;
      RECT 94.255 11.060 99.985 13.220 ;
      RECT 100.465 11.060 106.195 13.220 ;
      RECT 106.675 11.060 112.405 13.220 ;
      RECT 112.885 11.060 118.615 13.220 ;
      RECT 119.095 11.060 124.825 13.220 ;
      RECT 125.305 11.060 131.035 13.220 ;
      RECT 131.515 11.060 137.245 13.220 ;
      RECT 137.725 11.060 143.455 13.220 ;
      RECT 143.935 11.060 149.665 13.220 ;
      RECT 150.145 11.060 155.875 13.220 ;
      RECT 156.355 11.060 162.085 13.220 ;
      RECT 162.565 11.060 168.295 13.220 ;
      RECT 168.775 11.060 174.505 13.220 ;
      RECT 174.985 11.060 180.715 13.220 ;
      RECT 181.195 11.060 186.925 13.220 ;
      RECT 187.405 11.060 193.135 13.220 ;
      RECT 193.615 11.060 199.345 13.220 ;
      RECT 199.825 11.060 205.555 13.220 ;
      RECT 206.035 11.060 211.765 13.220 ;
      RECT 212.245 11.060 217.975 13.220 ;
      RECT 218.455 11.060 224.185 13.220 ;
      RECT 224.665 11.060 230.395 13.220 ;
      RECT 230.875 11.060 236.605 13.220 ;
      RECT 237.085 11.060 242.815 13.220 ;
      RECT 243.295 11.060 249.025 13.220 ;
      RECT 0.125 0.625 0.625 16.010 ;
      RECT 0.125 16.010 249.505 16.510 ;
      RECT 249.505 0.625 250.005 16.510 ;
      RECT 0.125 0.125 250.005 0.625 ;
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
      RECT 171.240 0.925 172.040 2.085 ;
      RECT 187.425 2.085 217.955 4.130 ;
      RECT 202.290 0.925 203.090 2.085 ;
      RECT 218.475 2.085 249.005 4.130 ;
      RECT 233.340 0.625 234.140 2.085 ;
      RECT 47.040 13.160 47.840 14.320 ;
      RECT 32.175 11.115 62.705 13.160 ;
      RECT 109.140 13.160 109.940 14.320 ;
      RECT 94.275 11.115 124.805 13.160 ;
      RECT 140.190 13.160 140.990 14.320 ;
      RECT 125.325 11.115 155.855 13.160 ;
      RECT 202.290 13.160 203.090 14.320 ;
      RECT 187.425 11.115 217.955 13.160 ;
      RECT 78.090 13.160 78.890 15.520 ;
      RECT 63.225 11.115 93.755 13.160 ;
      RECT 171.240 13.160 172.040 15.520 ;
      RECT 156.375 11.115 186.905 13.160 ;
      RECT 15.990 13.160 16.790 16.010 ;
      RECT 1.125 11.115 31.655 13.160 ;
      RECT 233.340 13.160 234.140 16.010 ;
      RECT 218.475 11.115 249.005 13.160 ;
    LAYER met2 ;
      RECT 109.140 0.925 140.990 1.725 ;
      RECT 47.040 13.520 109.940 14.320 ;
      RECT 140.190 13.520 203.090 14.320 ;
      RECT 78.090 14.720 172.040 15.710 ;
  END
END rarray_500_a4_b2

END LIBRARY
