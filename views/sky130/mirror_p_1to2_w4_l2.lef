VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_p_1to2_w4_l2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_1to2_w4_l2 0 0 ;
  SIZE 58.370 BY 8.060 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 4.770 56.845 5.975 ;
      LAYER met1 ;
        RECT 23.340 6.270 35.030 6.560 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.080 56.845 3.285 ;
    END
  END S
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 3.425 56.845 4.630 ;
    END
  END D1
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 58.190 0.680 ;
      LAYER met1 ;
        RECT 0.180 7.380 58.190 7.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 7.380 ;
      LAYER met1 ;
        RECT 57.690 0.680 58.190 7.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 1.660 2.070 1.990 5.990 ;
      RECT 3.940 2.070 4.270 5.990 ;
      RECT 6.220 2.070 6.550 5.990 ;
      RECT 8.500 2.070 8.830 5.990 ;
      RECT 10.780 2.070 11.110 5.990 ;
      RECT 13.060 2.070 13.390 5.990 ;
      RECT 15.340 2.070 15.670 5.990 ;
      RECT 17.620 2.070 17.950 5.990 ;
      RECT 19.900 2.070 20.230 5.990 ;
      RECT 22.180 2.070 22.510 5.990 ;
      RECT 24.460 2.070 24.790 5.990 ;
      RECT 26.740 2.070 27.070 5.990 ;
      RECT 29.020 2.070 29.350 5.990 ;
      RECT 31.300 2.070 31.630 5.990 ;
      RECT 33.580 2.070 33.910 5.990 ;
      RECT 35.860 2.070 36.190 5.990 ;
      RECT 38.140 2.070 38.470 5.990 ;
      RECT 40.420 2.070 40.750 5.990 ;
      RECT 42.700 2.070 43.030 5.990 ;
      RECT 44.980 2.070 45.310 5.990 ;
      RECT 47.260 2.070 47.590 5.990 ;
      RECT 49.540 2.070 49.870 5.990 ;
      RECT 51.820 2.070 52.150 5.990 ;
      RECT 54.100 2.070 54.430 5.990 ;
      RECT 56.380 2.070 56.710 5.990 ;
      RECT 23.320 6.250 23.650 6.580 ;
      RECT 25.600 6.250 25.930 6.580 ;
      RECT 27.880 6.250 28.210 6.580 ;
      RECT 30.160 6.250 30.490 6.580 ;
      RECT 32.440 6.250 32.770 6.580 ;
      RECT 34.720 6.250 35.050 6.580 ;
      RECT 0.180 0.680 0.680 7.380 ;
      RECT 2.800 6.250 3.130 7.380 ;
      RECT 5.080 6.250 5.410 7.380 ;
      RECT 7.360 6.250 7.690 7.380 ;
      RECT 9.640 6.250 9.970 7.380 ;
      RECT 11.920 6.250 12.250 7.380 ;
      RECT 14.200 6.250 14.530 7.380 ;
      RECT 16.480 6.250 16.810 7.380 ;
      RECT 18.760 6.250 19.090 7.380 ;
      RECT 21.040 6.250 21.370 7.380 ;
      RECT 37.000 6.250 37.330 7.380 ;
      RECT 39.280 6.250 39.610 7.380 ;
      RECT 41.560 6.250 41.890 7.380 ;
      RECT 43.840 6.250 44.170 7.380 ;
      RECT 46.120 6.250 46.450 7.380 ;
      RECT 48.400 6.250 48.730 7.380 ;
      RECT 50.680 6.250 51.010 7.380 ;
      RECT 52.960 6.250 53.290 7.380 ;
      RECT 55.240 6.250 55.570 7.380 ;
      RECT 0.180 7.380 57.690 7.880 ;
      RECT 57.690 0.680 58.190 7.880 ;
      RECT 0.180 0.180 58.190 0.680 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 6.030 ;
      RECT 3.960 2.030 4.250 6.030 ;
      RECT 6.240 2.030 6.530 6.030 ;
      RECT 8.520 2.030 8.810 6.030 ;
      RECT 10.800 2.030 11.090 6.030 ;
      RECT 13.080 2.030 13.370 6.030 ;
      RECT 15.360 2.030 15.650 6.030 ;
      RECT 17.640 2.030 17.930 6.030 ;
      RECT 19.920 2.030 20.210 6.030 ;
      RECT 22.200 2.030 22.490 6.030 ;
      RECT 24.480 2.030 24.770 6.030 ;
      RECT 26.760 2.030 27.050 6.030 ;
      RECT 31.320 2.030 31.610 6.030 ;
      RECT 33.600 2.030 33.890 6.030 ;
      RECT 35.880 2.030 36.170 6.030 ;
      RECT 38.160 2.030 38.450 6.030 ;
      RECT 40.440 2.030 40.730 6.030 ;
      RECT 42.720 2.030 43.010 6.030 ;
      RECT 45.000 2.030 45.290 6.030 ;
      RECT 47.280 2.030 47.570 6.030 ;
      RECT 49.560 2.030 49.850 6.030 ;
      RECT 51.840 2.030 52.130 6.030 ;
      RECT 54.120 2.030 54.410 6.030 ;
      RECT 56.400 2.030 56.690 6.030 ;
      RECT 29.040 2.030 29.330 6.270 ;
  END
END mirror_p_1to2_w4_l2

END LIBRARY
