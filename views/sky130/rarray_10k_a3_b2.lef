VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rarray_10k_a3_b2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray_10k_a3_b2 0 0 ;
  SIZE 219.080 BY 153.470 ;
  PIN AP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.440 2.325 48.440 3.125 ;
    END
  END AP
  PIN BP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.490 2.325 79.490 3.125 ;
    END
  END BP
  PIN BN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 139.590 0.925 141.590 1.725 ;
    END
  END BN
  PIN AN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 170.640 150.345 172.640 151.145 ;
    END
  END AN
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 218.955 0.625 ;
      LAYER met1 ;
        RECT 0.125 152.845 218.955 153.345 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 152.845 ;
      LAYER met1 ;
        RECT 218.455 0.625 218.955 152.845 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 1.105 3.425 6.835 5.585 ;
      RECT 7.315 3.425 13.045 5.585 ;
      RECT 13.525 3.425 19.255 5.585 ;
      RECT 19.735 3.425 25.465 5.585 ;
      RECT 25.945 3.425 31.675 5.585 ;
      RECT 32.155 3.425 37.885 5.585 ;
      RECT 38.365 3.425 44.095 5.585 ;
      RECT 44.575 3.425 50.305 5.585 ;
      RECT 50.785 3.425 56.515 5.585 ;
      RECT 56.995 3.425 62.725 5.585 ;
      RECT 63.205 3.425 68.935 5.585 ;
      RECT 69.415 3.425 75.145 5.585 ;
      RECT 75.625 3.425 81.355 5.585 ;
      RECT 81.835 3.425 87.565 5.585 ;
      RECT 88.045 3.425 93.775 5.585 ;
      RECT 94.255 3.425 99.985 5.585 ;
      RECT 100.465 3.425 106.195 5.585 ;
      RECT 106.675 3.425 112.405 5.585 ;
      RECT 112.885 3.425 118.615 5.585 ;
      RECT 119.095 3.425 124.825 5.585 ;
      RECT 125.305 3.425 131.035 5.585 ;
      RECT 131.515 3.425 137.245 5.585 ;
      RECT 137.725 3.425 143.455 5.585 ;
      RECT 143.935 3.425 149.665 5.585 ;
      RECT 150.145 3.425 155.875 5.585 ;
      RECT 156.355 3.425 162.085 5.585 ;
      RECT 162.565 3.425 168.295 5.585 ;
      RECT 168.775 3.425 174.505 5.585 ;
      RECT 174.985 3.425 180.715 5.585 ;
      RECT 181.195 3.425 186.925 5.585 ;
      RECT 187.405 3.425 193.135 5.585 ;
      RECT 193.615 3.425 199.345 5.585 ;
      RECT 199.825 3.425 205.555 5.585 ;
      RECT 206.035 3.425 211.765 5.585 ;
      RECT 212.245 3.425 217.975 5.585 ;
      RECT 1.105 147.885 6.835 150.045 ;
      RECT 7.315 147.885 13.045 150.045 ;
      RECT 13.525 147.885 19.255 150.045 ;
      RECT 19.735 147.885 25.465 150.045 ;
      RECT 25.945 147.885 31.675 150.045 ;
      RECT 32.155 147.885 37.885 150.045 ;
      RECT 38.365 147.885 44.095 150.045 ;
      RECT 44.575 147.885 50.305 150.045 ;
      RECT 50.785 147.885 56.515 150.045 ;
      RECT 56.995 147.885 62.725 150.045 ;
      RECT 63.205 147.885 68.935 150.045 ;
      RECT 69.415 147.885 75.145 150.045 ;
      RECT 75.625 147.885 81.355 150.045 ;
      RECT 81.835 147.885 87.565 150.045 ;
      RECT 88.045 147.885 93.775 150.045 ;
      RECT 94.255 147.885 99.985 150.045 ;
      RECT 100.465 147.885 106.195 150.045 ;
      RECT 106.675 147.885 112.405 150.045 ;
      RECT 112.885 147.885 118.615 150.045 ;
      RECT 119.095 147.885 124.825 150.045 ;
      RECT 125.305 147.885 131.035 150.045 ;
      RECT 131.515 147.885 137.245 150.045 ;
      RECT 137.725 147.885 143.455 150.045 ;
      RECT 143.935 147.885 149.665 150.045 ;
      RECT 150.145 147.885 155.875 150.045 ;
      RECT 156.355 147.885 162.085 150.045 ;
      RECT 162.565 147.885 168.295 150.045 ;
      RECT 168.775 147.885 174.505 150.045 ;
      RECT 174.985 147.885 180.715 150.045 ;
      RECT 181.195 147.885 186.925 150.045 ;
      RECT 187.405 147.885 193.135 150.045 ;
      RECT 193.615 147.885 199.345 150.045 ;
      RECT 199.825 147.885 205.555 150.045 ;
      RECT 206.035 147.885 211.765 150.045 ;
      RECT 212.245 147.885 217.975 150.045 ;
      RECT 0.125 0.625 0.625 152.845 ;
      RECT 0.125 152.845 218.455 153.345 ;
      RECT 218.455 0.625 218.955 153.345 ;
      RECT 0.125 0.125 218.955 0.625 ;
    LAYER met1 ;
      RECT 1.125 3.485 31.655 5.530 ;
      RECT 15.990 0.625 16.790 3.485 ;
      RECT 32.175 3.485 62.705 5.530 ;
      RECT 47.040 2.325 47.840 3.485 ;
      RECT 63.225 3.485 93.755 5.530 ;
      RECT 78.090 2.325 78.890 3.485 ;
      RECT 94.275 3.485 124.805 5.530 ;
      RECT 109.140 2.325 109.940 3.485 ;
      RECT 125.325 3.485 155.855 5.530 ;
      RECT 140.190 0.925 140.990 3.485 ;
      RECT 156.375 3.485 186.905 5.530 ;
      RECT 171.240 2.325 172.040 3.485 ;
      RECT 187.425 3.485 217.955 5.530 ;
      RECT 202.290 0.625 203.090 3.485 ;
      RECT 47.040 149.985 47.840 151.145 ;
      RECT 32.175 147.940 62.705 149.985 ;
      RECT 109.140 149.985 109.940 151.145 ;
      RECT 94.275 147.940 124.805 149.985 ;
      RECT 171.240 149.985 172.040 151.145 ;
      RECT 156.375 147.940 186.905 149.985 ;
      RECT 78.090 149.985 78.890 152.545 ;
      RECT 63.225 147.940 93.755 149.985 ;
      RECT 140.190 149.985 140.990 152.545 ;
      RECT 125.325 147.940 155.855 149.985 ;
      RECT 15.990 149.985 16.790 152.845 ;
      RECT 1.125 147.940 31.655 149.985 ;
      RECT 202.290 149.985 203.090 152.845 ;
      RECT 187.425 147.940 217.955 149.985 ;
    LAYER met2 ;
      RECT 109.140 2.125 172.040 3.125 ;
      RECT 47.040 150.345 109.940 151.345 ;
      RECT 78.090 151.745 140.990 152.545 ;
  END
END rarray_10k_a3_b2

END LIBRARY
