VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rarray_20k_r1_8_r2_4_s3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray_20k_r1_8_r2_4_s3 0 0 ;
  SIZE 262.550 BY 182.680 ;
  PIN R1P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.810 2.675 29.810 3.475 ;
    END
  END R1P
  PIN R2P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.440 2.675 48.440 3.475 ;
    END
  END R2P
  PIN R2N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 214.110 2.675 216.110 3.475 ;
    END
  END R2N
  PIN R1N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 232.740 2.675 234.740 3.475 ;
    END
  END R1N
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 262.425 0.625 ;
      LAYER met1 ;
        RECT 0.125 182.055 262.425 182.555 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 182.055 ;
      LAYER met1 ;
        RECT 261.925 0.625 262.425 182.055 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.105 3.775 6.835 5.935 ;
      RECT 7.315 3.775 13.045 5.935 ;
      RECT 13.525 3.775 19.255 5.935 ;
      RECT 19.735 3.775 25.465 5.935 ;
      RECT 25.945 3.775 31.675 5.935 ;
      RECT 32.155 3.775 37.885 5.935 ;
      RECT 38.365 3.775 44.095 5.935 ;
      RECT 44.575 3.775 50.305 5.935 ;
      RECT 50.785 3.775 56.515 5.935 ;
      RECT 56.995 3.775 62.725 5.935 ;
      RECT 63.205 3.775 68.935 5.935 ;
      RECT 69.415 3.775 75.145 5.935 ;
      RECT 75.625 3.775 81.355 5.935 ;
      RECT 81.835 3.775 87.565 5.935 ;
      RECT 88.045 3.775 93.775 5.935 ;
      RECT 94.255 3.775 99.985 5.935 ;
      RECT 100.465 3.775 106.195 5.935 ;
      RECT 106.675 3.775 112.405 5.935 ;
      RECT 112.885 3.775 118.615 5.935 ;
      RECT 119.095 3.775 124.825 5.935 ;
      RECT 125.305 3.775 131.035 5.935 ;
      RECT 131.515 3.775 137.245 5.935 ;
      RECT 137.725 3.775 143.455 5.935 ;
      RECT 143.935 3.775 149.665 5.935 ;
      RECT 150.145 3.775 155.875 5.935 ;
      RECT 156.355 3.775 162.085 5.935 ;
      RECT 162.565 3.775 168.295 5.935 ;
      RECT 168.775 3.775 174.505 5.935 ;
      RECT 174.985 3.775 180.715 5.935 ;
      RECT 181.195 3.775 186.925 5.935 ;
      RECT 187.405 3.775 193.135 5.935 ;
      RECT 193.615 3.775 199.345 5.935 ;
      RECT 199.825 3.775 205.555 5.935 ;
      RECT 206.035 3.775 211.765 5.935 ;
      RECT 212.245 3.775 217.975 5.935 ;
      RECT 218.455 3.775 224.185 5.935 ;
      RECT 224.665 3.775 230.395 5.935 ;
      RECT 230.875 3.775 236.605 5.935 ;
      RECT 237.085 3.775 242.815 5.935 ;
      RECT 243.295 3.775 249.025 5.935 ;
      RECT 249.505 3.775 255.235 5.935 ;
      RECT 255.715 3.775 261.445 5.935 ;
      RECT 1.105 176.745 6.835 178.905 ;
      RECT 7.315 176.745 13.045 178.905 ;
      RECT 13.525 176.745 19.255 178.905 ;
      RECT 19.735 176.745 25.465 178.905 ;
      RECT 25.945 176.745 31.675 178.905 ;
      RECT 32.155 176.745 37.885 178.905 ;
      RECT 38.365 176.745 44.095 178.905 ;
      RECT 44.575 176.745 50.305 178.905 ;
      RECT 50.785 176.745 56.515 178.905 ;
      RECT 56.995 176.745 62.725 178.905 ;
      RECT 63.205 176.745 68.935 178.905 ;
      RECT 69.415 176.745 75.145 178.905 ;
      RECT 75.625 176.745 81.355 178.905 ;
      RECT 81.835 176.745 87.565 178.905 ;
      RECT 88.045 176.745 93.775 178.905 ;
      RECT 94.255 176.745 99.985 178.905 ;
      RECT 100.465 176.745 106.195 178.905 ;
      RECT 106.675 176.745 112.405 178.905 ;
      RECT 112.885 176.745 118.615 178.905 ;
      RECT 119.095 176.745 124.825 178.905 ;
      RECT 125.305 176.745 131.035 178.905 ;
      RECT 131.515 176.745 137.245 178.905 ;
      RECT 137.725 176.745 143.455 178.905 ;
      RECT 143.935 176.745 149.665 178.905 ;
      RECT 150.145 176.745 155.875 178.905 ;
      RECT 156.355 176.745 162.085 178.905 ;
      RECT 162.565 176.745 168.295 178.905 ;
      RECT 168.775 176.745 174.505 178.905 ;
      RECT 174.985 176.745 180.715 178.905 ;
      RECT 181.195 176.745 186.925 178.905 ;
      RECT 187.405 176.745 193.135 178.905 ;
      RECT 193.615 176.745 199.345 178.905 ;
      RECT 199.825 176.745 205.555 178.905 ;
      RECT 206.035 176.745 211.765 178.905 ;
      RECT 212.245 176.745 217.975 178.905 ;
      RECT 218.455 176.745 224.185 178.905 ;
      RECT 224.665 176.745 230.395 178.905 ;
      RECT 230.875 176.745 236.605 178.905 ;
      RECT 237.085 176.745 242.815 178.905 ;
      RECT 243.295 176.745 249.025 178.905 ;
      RECT 249.505 176.745 255.235 178.905 ;
      RECT 255.715 176.745 261.445 178.905 ;
      RECT 0.125 0.625 0.625 182.055 ;
      RECT 0.125 182.055 261.925 182.555 ;
      RECT 261.925 0.625 262.425 182.555 ;
      RECT 0.125 0.125 262.425 0.625 ;
    LAYER met1 ;
      RECT 1.125 3.835 19.235 5.880 ;
      RECT 9.780 0.625 10.580 3.835 ;
      RECT 19.755 3.835 37.865 5.880 ;
      RECT 28.410 2.675 29.210 3.835 ;
      RECT 38.385 3.835 56.495 5.880 ;
      RECT 47.040 2.675 47.840 3.835 ;
      RECT 57.015 3.835 75.125 5.880 ;
      RECT 65.670 2.675 66.470 3.835 ;
      RECT 75.645 3.835 93.755 5.880 ;
      RECT 84.300 2.675 85.100 3.835 ;
      RECT 94.275 3.835 112.385 5.880 ;
      RECT 102.930 2.675 103.730 3.835 ;
      RECT 112.905 3.835 131.015 5.880 ;
      RECT 121.560 0.925 122.360 3.835 ;
      RECT 131.535 3.835 149.645 5.880 ;
      RECT 140.190 0.925 140.990 3.835 ;
      RECT 150.165 3.835 168.275 5.880 ;
      RECT 158.820 2.675 159.620 3.835 ;
      RECT 168.795 3.835 186.905 5.880 ;
      RECT 177.450 2.675 178.250 3.835 ;
      RECT 187.425 3.835 205.535 5.880 ;
      RECT 196.080 2.675 196.880 3.835 ;
      RECT 206.055 3.835 224.165 5.880 ;
      RECT 214.710 2.675 215.510 3.835 ;
      RECT 224.685 3.835 242.795 5.880 ;
      RECT 233.340 2.675 234.140 3.835 ;
      RECT 243.315 3.835 261.425 5.880 ;
      RECT 251.970 0.625 252.770 3.835 ;
      RECT 28.410 178.845 29.210 180.005 ;
      RECT 19.755 176.800 37.865 178.845 ;
      RECT 65.670 178.845 66.470 180.005 ;
      RECT 57.015 176.800 75.125 178.845 ;
      RECT 84.300 178.845 85.100 180.005 ;
      RECT 75.645 176.800 93.755 178.845 ;
      RECT 121.560 178.845 122.360 180.005 ;
      RECT 112.905 176.800 131.015 178.845 ;
      RECT 140.190 178.845 140.990 180.005 ;
      RECT 131.535 176.800 149.645 178.845 ;
      RECT 177.450 178.845 178.250 180.005 ;
      RECT 168.795 176.800 186.905 178.845 ;
      RECT 196.080 178.845 196.880 180.005 ;
      RECT 187.425 176.800 205.535 178.845 ;
      RECT 233.340 178.845 234.140 180.005 ;
      RECT 224.685 176.800 242.795 178.845 ;
      RECT 47.040 178.845 47.840 181.205 ;
      RECT 38.385 176.800 56.495 178.845 ;
      RECT 102.930 178.845 103.730 181.205 ;
      RECT 94.275 176.800 112.385 178.845 ;
      RECT 158.820 178.845 159.620 181.205 ;
      RECT 150.165 176.800 168.275 178.845 ;
      RECT 214.710 178.845 215.510 181.205 ;
      RECT 206.055 176.800 224.165 178.845 ;
      RECT 9.780 178.845 10.580 182.055 ;
      RECT 1.125 176.800 19.235 178.845 ;
      RECT 251.970 178.845 252.770 182.055 ;
      RECT 243.315 176.800 261.425 178.845 ;
    LAYER met2 ;
      RECT 121.560 0.925 140.990 1.725 ;
      RECT 65.670 2.675 85.100 3.475 ;
      RECT 102.930 2.125 159.620 3.475 ;
      RECT 177.450 2.675 196.880 3.475 ;
      RECT 28.410 179.205 66.470 180.005 ;
      RECT 84.300 179.205 122.360 180.005 ;
      RECT 140.190 179.205 178.250 180.005 ;
      RECT 196.080 179.205 234.140 180.005 ;
      RECT 47.040 180.405 103.730 181.755 ;
      RECT 158.820 180.405 215.510 181.755 ;
  END
END rarray_20k_r1_8_r2_4_s3

END LIBRARY
