VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rarray
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray 0 0 ;
  SIZE 250.130 BY 27.325 ;
  PIN R1P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.440 0.925 48.440 1.725 ;
    END
  END R1P
  PIN R2P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.490 0.925 79.490 1.725 ;
    END
  END R2P
  PIN R2N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 170.640 0.925 172.640 1.725 ;
    END
  END R2N
  PIN R1N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 201.690 0.925 203.690 1.725 ;
    END
  END R1N
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 250.005 0.625 ;
      LAYER met1 ;
        RECT 0.125 26.700 250.005 27.200 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 26.700 ;
      LAYER met1 ;
        RECT 249.505 0.625 250.005 26.700 ;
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
      RECT 1.105 21.750 6.835 23.910 ;
      RECT 7.315 21.750 13.045 23.910 ;
      RECT 13.525 21.750 19.255 23.910 ;
      RECT 19.735 21.750 25.465 23.910 ;
      RECT 25.945 21.750 31.675 23.910 ;
      RECT 32.155 21.750 37.885 23.910 ;
      RECT 38.365 21.750 44.095 23.910 ;
      RECT 44.575 21.750 50.305 23.910 ;
      RECT 50.785 21.750 56.515 23.910 ;
      RECT 56.995 21.750 62.725 23.910 ;
      RECT 63.205 21.750 68.935 23.910 ;
      RECT 69.415 21.750 75.145 23.910 ;
      RECT 75.625 21.750 81.355 23.910 ;
      RECT 81.835 21.750 87.565 23.910 ;
      RECT 88.045 21.750 93.775 23.910 ;
      RECT 94.255 21.750 99.985 23.910 ;
      RECT 100.465 21.750 106.195 23.910 ;
      RECT 106.675 21.750 112.405 23.910 ;
      RECT 112.885 21.750 118.615 23.910 ;
      RECT 119.095 21.750 124.825 23.910 ;
      RECT 125.305 21.750 131.035 23.910 ;
      RECT 131.515 21.750 137.245 23.910 ;
      RECT 137.725 21.750 143.455 23.910 ;
      RECT 143.935 21.750 149.665 23.910 ;
      RECT 150.145 21.750 155.875 23.910 ;
      RECT 156.355 21.750 162.085 23.910 ;
      RECT 162.565 21.750 168.295 23.910 ;
      RECT 168.775 21.750 174.505 23.910 ;
      RECT 174.985 21.750 180.715 23.910 ;
      RECT 181.195 21.750 186.925 23.910 ;
      RECT 187.405 21.750 193.135 23.910 ;
      RECT 193.615 21.750 199.345 23.910 ;
      RECT 199.825 21.750 205.555 23.910 ;
      RECT 206.035 21.750 211.765 23.910 ;
      RECT 212.245 21.750 217.975 23.910 ;
      RECT 218.455 21.750 224.185 23.910 ;
      RECT 224.665 21.750 230.395 23.910 ;
      RECT 230.875 21.750 236.605 23.910 ;
      RECT 237.085 21.750 242.815 23.910 ;
      RECT 243.295 21.750 249.025 23.910 ;
      RECT 0.125 0.625 0.625 26.700 ;
      RECT 0.125 26.700 249.505 27.200 ;
      RECT 249.505 0.625 250.005 27.200 ;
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
      RECT 47.040 23.850 47.840 25.010 ;
      RECT 32.175 21.805 62.705 23.850 ;
      RECT 109.140 23.850 109.940 25.010 ;
      RECT 94.275 21.805 124.805 23.850 ;
      RECT 140.190 23.850 140.990 25.010 ;
      RECT 125.325 21.805 155.855 23.850 ;
      RECT 202.290 23.850 203.090 25.010 ;
      RECT 187.425 21.805 217.955 23.850 ;
      RECT 78.090 23.850 78.890 26.210 ;
      RECT 63.225 21.805 93.755 23.850 ;
      RECT 171.240 23.850 172.040 26.210 ;
      RECT 156.375 21.805 186.905 23.850 ;
      RECT 15.990 23.850 16.790 26.700 ;
      RECT 1.125 21.805 31.655 23.850 ;
      RECT 233.340 23.850 234.140 26.700 ;
      RECT 218.475 21.805 249.005 23.850 ;
    LAYER met2 ;
      RECT 109.140 0.925 140.990 1.725 ;
      RECT 47.040 24.210 109.940 25.010 ;
      RECT 140.190 24.210 203.090 25.010 ;
      RECT 78.090 25.410 172.040 26.400 ;
  END
END rarray

END LIBRARY
