VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring_n_w4_l1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guardring_n_w4_l1 0 0 ;
  SIZE 23.005 BY 9.495 ;
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 22.880 0.625 ;
      LAYER met1 ;
        RECT 0.125 8.870 22.880 9.370 ;
      LAYER met1 ;
        RECT 0.125 0.625 0.625 8.870 ;
      LAYER met1 ;
        RECT 22.380 0.625 22.880 8.870 ;
      LAYER met1 ;
        RECT 0.625 1.400 0.900 8.100 ;
      LAYER met1 ;
        RECT 0.900 0.900 22.110 1.400 ;
      LAYER met1 ;
        RECT 0.900 8.100 22.110 8.600 ;
      LAYER met1 ;
        RECT 0.900 1.400 1.400 8.100 ;
      LAYER met1 ;
        RECT 21.610 1.400 22.110 8.100 ;
    END
  END SUB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.880 6.990 16.130 7.280 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.440 2.220 13.570 2.510 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.245 2.800 20.765 4.005 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.245 4.145 20.765 5.350 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.245 5.490 20.765 6.695 ;
    END
  END DB
  OBS
    LAYER li1 ;
      RECT 9.420 2.200 9.750 2.530 ;
      RECT 10.700 2.200 11.030 2.530 ;
      RECT 11.980 2.200 12.310 2.530 ;
      RECT 13.260 2.200 13.590 2.530 ;
      RECT 2.380 2.790 2.710 6.710 ;
      RECT 3.660 2.790 3.990 6.710 ;
      RECT 4.940 2.790 5.270 6.710 ;
      RECT 6.220 2.790 6.550 6.710 ;
      RECT 7.500 2.790 7.830 6.710 ;
      RECT 8.780 2.790 9.110 6.710 ;
      RECT 10.060 2.790 10.390 6.710 ;
      RECT 11.340 2.790 11.670 6.710 ;
      RECT 12.620 2.790 12.950 6.710 ;
      RECT 13.900 2.790 14.230 6.710 ;
      RECT 15.180 2.790 15.510 6.710 ;
      RECT 16.460 2.790 16.790 6.710 ;
      RECT 17.740 2.790 18.070 6.710 ;
      RECT 19.020 2.790 19.350 6.710 ;
      RECT 20.300 2.790 20.630 6.710 ;
      RECT 6.860 6.970 7.190 7.300 ;
      RECT 8.140 6.970 8.470 7.300 ;
      RECT 14.540 6.970 14.870 7.300 ;
      RECT 15.820 6.970 16.150 7.300 ;
      RECT 0.900 1.400 1.400 8.100 ;
      RECT 3.020 6.970 3.350 8.100 ;
      RECT 4.300 6.970 4.630 8.100 ;
      RECT 5.580 6.970 5.910 8.100 ;
      RECT 17.100 6.970 17.430 8.100 ;
      RECT 18.380 6.970 18.710 8.100 ;
      RECT 19.660 6.970 19.990 8.100 ;
      RECT 0.900 8.100 21.610 8.600 ;
      RECT 21.610 1.400 22.110 8.600 ;
      RECT 0.900 0.900 22.110 1.400 ;
      RECT 0.125 0.625 0.625 8.870 ;
      RECT 0.125 8.870 22.380 9.370 ;
      RECT 22.380 0.625 22.880 9.370 ;
      RECT 0.125 0.125 22.880 0.625 ;
    LAYER met1 ;
      RECT 2.400 2.750 2.690 6.750 ;
      RECT 3.680 2.750 3.970 6.750 ;
      RECT 4.960 2.750 5.250 6.750 ;
      RECT 6.240 2.750 6.530 6.750 ;
      RECT 7.520 2.750 7.810 6.750 ;
      RECT 8.800 2.750 9.090 6.750 ;
      RECT 10.080 2.750 10.370 6.750 ;
      RECT 11.360 2.750 11.650 6.750 ;
      RECT 12.640 2.750 12.930 6.750 ;
      RECT 13.920 2.750 14.210 6.750 ;
      RECT 15.200 2.750 15.490 6.750 ;
      RECT 16.480 2.750 16.770 6.750 ;
      RECT 17.760 2.750 18.050 6.750 ;
      RECT 19.040 2.750 19.330 6.750 ;
      RECT 20.320 2.750 20.610 6.750 ;
  END
END guardring_n_w4_l1

END LIBRARY
