VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rarray_5k_a2_b2_c4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray_5k_a2_b2_c4 0 0 ;
  SIZE 312.230 BY 82.430 ;
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.440 1.000 48.440 1.800 ;
    END
  END CP
  PIN AP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.490 1.000 79.490 1.800 ;
    END
  END AP
  PIN BP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 108.540 1.000 110.540 1.800 ;
    END
  END BP
  PIN BN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 201.690 1.000 203.690 1.800 ;
    END
  END BN
  PIN AN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 232.740 1.000 234.740 1.800 ;
    END
  END AN
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 263.790 1.000 265.790 1.800 ;
    END
  END CN
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 312.105 0.625 ;
      LAYER met1 ;
        RECT 0.125 81.805 312.105 82.305 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 81.805 ;
      LAYER met1 ;
        RECT 311.605 0.625 312.105 81.805 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 0.125 0.625 0.625 81.805 ;
      RECT 0.125 81.805 311.605 82.305 ;
      RECT 311.605 0.625 312.105 82.305 ;
      RECT 0.125 0.125 312.105 0.625 ;
      RECT 162.565 75.285 168.295 77.445 ;
      RECT 168.775 75.285 174.505 77.445 ;
      RECT 174.985 75.285 180.715 77.445 ;
      RECT 181.195 75.285 186.925 77.445 ;
      RECT 187.405 75.285 193.135 77.445 ;
      RECT 193.615 75.285 199.345 77.445 ;
      RECT 199.825 75.285 205.555 77.445 ;
      RECT 206.035 75.285 211.765 77.445 ;
      RECT 212.245 75.285 217.975 77.445 ;
      RECT 218.455 75.285 224.185 77.445 ;
      RECT 224.665 75.285 230.395 77.445 ;
      RECT 230.875 75.285 236.605 77.445 ;
      RECT 237.085 75.285 242.815 77.445 ;
      RECT 243.295 75.285 249.025 77.445 ;
      RECT 249.505 75.285 255.235 77.445 ;
      RECT 255.715 75.285 261.445 77.445 ;
      RECT 261.925 75.285 267.655 77.445 ;
      RECT 268.135 75.285 273.865 77.445 ;
      RECT 274.345 75.285 280.075 77.445 ;
      RECT 280.555 75.285 286.285 77.445 ;
      RECT 286.765 75.285 292.495 77.445 ;
      RECT 292.975 75.285 298.705 77.445 ;
      RECT 299.185 75.285 304.915 77.445 ;
      RECT 305.395 75.285 311.125 77.445 ;
      RECT 156.355 75.285 162.085 77.445 ;
      RECT 7.315 75.285 13.045 77.445 ;
      RECT 13.525 75.285 19.255 77.445 ;
      RECT 19.735 75.285 25.465 77.445 ;
      RECT 25.945 75.285 31.675 77.445 ;
      RECT 32.155 75.285 37.885 77.445 ;
      RECT 38.365 75.285 44.095 77.445 ;
      RECT 44.575 75.285 50.305 77.445 ;
      RECT 50.785 75.285 56.515 77.445 ;
      RECT 56.995 75.285 62.725 77.445 ;
      RECT 63.205 75.285 68.935 77.445 ;
      RECT 69.415 75.285 75.145 77.445 ;
      RECT 75.625 75.285 81.355 77.445 ;
      RECT 81.835 75.285 87.565 77.445 ;
      RECT 88.045 75.285 93.775 77.445 ;
      RECT 94.255 75.285 99.985 77.445 ;
      RECT 100.465 75.285 106.195 77.445 ;
      RECT 106.675 75.285 112.405 77.445 ;
      RECT 112.885 75.285 118.615 77.445 ;
      RECT 119.095 75.285 124.825 77.445 ;
      RECT 125.305 75.285 131.035 77.445 ;
      RECT 131.515 75.285 137.245 77.445 ;
      RECT 137.725 75.285 143.455 77.445 ;
      RECT 143.935 75.285 149.665 77.445 ;
      RECT 150.145 75.285 155.875 77.445 ;
      RECT 1.105 75.285 6.835 77.445 ;
      RECT 7.315 2.100 13.045 4.260 ;
      RECT 13.525 2.100 19.255 4.260 ;
      RECT 19.735 2.100 25.465 4.260 ;
      RECT 25.945 2.100 31.675 4.260 ;
      RECT 32.155 2.100 37.885 4.260 ;
      RECT 38.365 2.100 44.095 4.260 ;
      RECT 44.575 2.100 50.305 4.260 ;
      RECT 50.785 2.100 56.515 4.260 ;
      RECT 56.995 2.100 62.725 4.260 ;
      RECT 63.205 2.100 68.935 4.260 ;
      RECT 69.415 2.100 75.145 4.260 ;
      RECT 75.625 2.100 81.355 4.260 ;
      RECT 81.835 2.100 87.565 4.260 ;
      RECT 88.045 2.100 93.775 4.260 ;
      RECT 94.255 2.100 99.985 4.260 ;
      RECT 100.465 2.100 106.195 4.260 ;
      RECT 106.675 2.100 112.405 4.260 ;
      RECT 112.885 2.100 118.615 4.260 ;
      RECT 119.095 2.100 124.825 4.260 ;
      RECT 125.305 2.100 131.035 4.260 ;
      RECT 131.515 2.100 137.245 4.260 ;
      RECT 137.725 2.100 143.455 4.260 ;
      RECT 143.935 2.100 149.665 4.260 ;
      RECT 150.145 2.100 155.875 4.260 ;
      RECT 1.105 2.100 6.835 4.260 ;
      RECT 162.565 2.100 168.295 4.260 ;
      RECT 168.775 2.100 174.505 4.260 ;
      RECT 174.985 2.100 180.715 4.260 ;
      RECT 181.195 2.100 186.925 4.260 ;
      RECT 187.405 2.100 193.135 4.260 ;
      RECT 193.615 2.100 199.345 4.260 ;
      RECT 199.825 2.100 205.555 4.260 ;
      RECT 206.035 2.100 211.765 4.260 ;
      RECT 212.245 2.100 217.975 4.260 ;
      RECT 218.455 2.100 224.185 4.260 ;
      RECT 224.665 2.100 230.395 4.260 ;
      RECT 230.875 2.100 236.605 4.260 ;
      RECT 237.085 2.100 242.815 4.260 ;
      RECT 243.295 2.100 249.025 4.260 ;
      RECT 249.505 2.100 255.235 4.260 ;
      RECT 255.715 2.100 261.445 4.260 ;
      RECT 261.925 2.100 267.655 4.260 ;
      RECT 268.135 2.100 273.865 4.260 ;
      RECT 274.345 2.100 280.075 4.260 ;
      RECT 280.555 2.100 286.285 4.260 ;
      RECT 286.765 2.100 292.495 4.260 ;
      RECT 292.975 2.100 298.705 4.260 ;
      RECT 299.185 2.100 304.915 4.260 ;
      RECT 305.395 2.100 311.125 4.260 ;
      RECT 156.355 2.100 162.085 4.260 ;
    LAYER met1 ;
      RECT 1.125 2.160 31.655 4.205 ;
      RECT 15.990 0.625 16.790 2.160 ;
      RECT 32.175 2.160 62.705 4.205 ;
      RECT 47.040 1.000 47.840 2.160 ;
      RECT 63.225 2.160 93.755 4.205 ;
      RECT 78.090 1.000 78.890 2.160 ;
      RECT 94.275 2.160 124.805 4.205 ;
      RECT 109.140 1.000 109.940 2.160 ;
      RECT 125.325 2.160 155.855 4.205 ;
      RECT 140.190 1.000 140.990 2.160 ;
      RECT 156.375 2.160 186.905 4.205 ;
      RECT 171.240 1.000 172.040 2.160 ;
      RECT 187.425 2.160 217.955 4.205 ;
      RECT 202.290 1.000 203.090 2.160 ;
      RECT 218.475 2.160 249.005 4.205 ;
      RECT 233.340 1.000 234.140 2.160 ;
      RECT 249.525 2.160 280.055 4.205 ;
      RECT 264.390 1.000 265.190 2.160 ;
      RECT 280.575 2.160 311.105 4.205 ;
      RECT 295.440 0.625 296.240 2.160 ;
      RECT 47.040 77.385 47.840 78.545 ;
      RECT 32.175 75.340 62.705 77.385 ;
      RECT 140.190 77.385 140.990 78.545 ;
      RECT 125.325 75.340 155.855 77.385 ;
      RECT 171.240 77.385 172.040 78.545 ;
      RECT 156.375 75.340 186.905 77.385 ;
      RECT 264.390 77.385 265.190 78.545 ;
      RECT 249.525 75.340 280.055 77.385 ;
      RECT 78.090 77.385 78.890 79.820 ;
      RECT 63.225 75.340 93.755 77.385 ;
      RECT 233.340 77.385 234.140 79.820 ;
      RECT 218.475 75.340 249.005 77.385 ;
      RECT 109.140 77.385 109.940 81.505 ;
      RECT 94.275 75.340 124.805 77.385 ;
      RECT 202.290 77.385 203.090 81.505 ;
      RECT 187.425 75.340 217.955 77.385 ;
      RECT 15.990 77.385 16.790 81.805 ;
      RECT 1.125 75.340 31.655 77.385 ;
      RECT 295.440 77.385 296.240 81.805 ;
      RECT 280.575 75.340 311.105 77.385 ;
    LAYER met2 ;
      RECT 140.190 0.925 172.040 1.800 ;
      RECT 47.040 77.745 140.990 78.620 ;
      RECT 171.240 77.745 265.190 78.620 ;
      RECT 78.090 79.020 234.140 80.305 ;
      RECT 109.140 80.705 203.090 81.505 ;
  END
END rarray_5k_a2_b2_c4

END LIBRARY
