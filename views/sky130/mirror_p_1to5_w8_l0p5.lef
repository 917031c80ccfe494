VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_p_1to5_w8_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_1to5_w8_l0p5 0 0 ;
  SIZE 42.650 BY 12.060 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 7.440 41.125 9.980 ;
      LAYER met1 ;
        RECT 16.890 10.270 25.760 10.560 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.080 41.125 4.620 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 4.760 41.125 7.300 ;
    END
  END S
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 42.470 0.680 ;
      LAYER met1 ;
        RECT 0.180 11.380 42.470 11.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 11.380 ;
      LAYER met1 ;
        RECT 41.970 0.680 42.470 11.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 1.660 2.070 1.990 9.990 ;
      RECT 2.440 2.070 2.770 9.990 ;
      RECT 3.220 2.070 3.550 9.990 ;
      RECT 4.000 2.070 4.330 9.990 ;
      RECT 4.780 2.070 5.110 9.990 ;
      RECT 5.560 2.070 5.890 9.990 ;
      RECT 6.340 2.070 6.670 9.990 ;
      RECT 7.120 2.070 7.450 9.990 ;
      RECT 7.900 2.070 8.230 9.990 ;
      RECT 8.680 2.070 9.010 9.990 ;
      RECT 9.460 2.070 9.790 9.990 ;
      RECT 10.240 2.070 10.570 9.990 ;
      RECT 11.020 2.070 11.350 9.990 ;
      RECT 11.800 2.070 12.130 9.990 ;
      RECT 12.580 2.070 12.910 9.990 ;
      RECT 13.360 2.070 13.690 9.990 ;
      RECT 14.140 2.070 14.470 9.990 ;
      RECT 14.920 2.070 15.250 9.990 ;
      RECT 15.700 2.070 16.030 9.990 ;
      RECT 16.480 2.070 16.810 9.990 ;
      RECT 17.260 2.070 17.590 9.990 ;
      RECT 18.040 2.070 18.370 9.990 ;
      RECT 18.820 2.070 19.150 9.990 ;
      RECT 19.600 2.070 19.930 9.990 ;
      RECT 20.380 2.070 20.710 9.990 ;
      RECT 21.160 2.070 21.490 9.990 ;
      RECT 21.940 2.070 22.270 9.990 ;
      RECT 22.720 2.070 23.050 9.990 ;
      RECT 23.500 2.070 23.830 9.990 ;
      RECT 24.280 2.070 24.610 9.990 ;
      RECT 25.060 2.070 25.390 9.990 ;
      RECT 25.840 2.070 26.170 9.990 ;
      RECT 26.620 2.070 26.950 9.990 ;
      RECT 27.400 2.070 27.730 9.990 ;
      RECT 28.180 2.070 28.510 9.990 ;
      RECT 28.960 2.070 29.290 9.990 ;
      RECT 29.740 2.070 30.070 9.990 ;
      RECT 30.520 2.070 30.850 9.990 ;
      RECT 31.300 2.070 31.630 9.990 ;
      RECT 32.080 2.070 32.410 9.990 ;
      RECT 32.860 2.070 33.190 9.990 ;
      RECT 33.640 2.070 33.970 9.990 ;
      RECT 34.420 2.070 34.750 9.990 ;
      RECT 35.200 2.070 35.530 9.990 ;
      RECT 35.980 2.070 36.310 9.990 ;
      RECT 36.760 2.070 37.090 9.990 ;
      RECT 37.540 2.070 37.870 9.990 ;
      RECT 38.320 2.070 38.650 9.990 ;
      RECT 39.100 2.070 39.430 9.990 ;
      RECT 39.880 2.070 40.210 9.990 ;
      RECT 40.660 2.070 40.990 9.990 ;
      RECT 0.180 0.680 0.680 11.380 ;
      RECT 0.180 11.380 41.970 11.880 ;
      RECT 41.970 0.680 42.470 11.880 ;
      RECT 0.180 0.180 42.470 0.680 ;
      RECT 24.670 10.250 25.000 10.580 ;
      RECT 25.450 10.250 25.780 10.580 ;
      RECT 21.550 10.250 21.880 10.580 ;
      RECT 26.230 10.250 26.560 11.380 ;
      RECT 27.010 10.250 27.340 11.380 ;
      RECT 27.790 10.250 28.120 11.380 ;
      RECT 28.570 10.250 28.900 11.380 ;
      RECT 29.350 10.250 29.680 11.380 ;
      RECT 30.130 10.250 30.460 11.380 ;
      RECT 30.910 10.250 31.240 11.380 ;
      RECT 31.690 10.250 32.020 11.380 ;
      RECT 32.470 10.250 32.800 11.380 ;
      RECT 33.250 10.250 33.580 11.380 ;
      RECT 34.030 10.250 34.360 11.380 ;
      RECT 34.810 10.250 35.140 11.380 ;
      RECT 35.590 10.250 35.920 11.380 ;
      RECT 36.370 10.250 36.700 11.380 ;
      RECT 37.150 10.250 37.480 11.380 ;
      RECT 37.930 10.250 38.260 11.380 ;
      RECT 38.710 10.250 39.040 11.380 ;
      RECT 39.490 10.250 39.820 11.380 ;
      RECT 40.270 10.250 40.600 11.380 ;
      RECT 22.330 10.250 22.660 10.580 ;
      RECT 23.110 10.250 23.440 10.580 ;
      RECT 23.890 10.250 24.220 10.580 ;
      RECT 14.530 10.250 14.860 11.380 ;
      RECT 15.310 10.250 15.640 11.380 ;
      RECT 16.090 10.250 16.420 11.380 ;
      RECT 17.650 10.250 17.980 10.580 ;
      RECT 18.430 10.250 18.760 10.580 ;
      RECT 19.210 10.250 19.540 10.580 ;
      RECT 19.990 10.250 20.320 10.580 ;
      RECT 20.770 10.250 21.100 10.580 ;
      RECT 16.870 10.250 17.200 10.580 ;
      RECT 2.050 10.250 2.380 11.380 ;
      RECT 2.830 10.250 3.160 11.380 ;
      RECT 3.610 10.250 3.940 11.380 ;
      RECT 4.390 10.250 4.720 11.380 ;
      RECT 5.170 10.250 5.500 11.380 ;
      RECT 5.950 10.250 6.280 11.380 ;
      RECT 6.730 10.250 7.060 11.380 ;
      RECT 7.510 10.250 7.840 11.380 ;
      RECT 8.290 10.250 8.620 11.380 ;
      RECT 9.070 10.250 9.400 11.380 ;
      RECT 9.850 10.250 10.180 11.380 ;
      RECT 10.630 10.250 10.960 11.380 ;
      RECT 11.410 10.250 11.740 11.380 ;
      RECT 12.190 10.250 12.520 11.380 ;
      RECT 12.970 10.250 13.300 11.380 ;
      RECT 13.750 10.250 14.080 11.380 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 10.030 ;
      RECT 2.460 2.030 2.750 10.030 ;
      RECT 3.240 2.030 3.530 10.030 ;
      RECT 4.020 2.030 4.310 10.030 ;
      RECT 4.800 2.030 5.090 10.030 ;
      RECT 5.580 2.030 5.870 10.030 ;
      RECT 6.360 2.030 6.650 10.030 ;
      RECT 7.140 2.030 7.430 10.030 ;
      RECT 7.920 2.030 8.210 10.030 ;
      RECT 8.700 2.030 8.990 10.030 ;
      RECT 9.480 2.030 9.770 10.030 ;
      RECT 10.260 2.030 10.550 10.030 ;
      RECT 11.040 2.030 11.330 10.030 ;
      RECT 11.820 2.030 12.110 10.030 ;
      RECT 12.600 2.030 12.890 10.030 ;
      RECT 13.380 2.030 13.670 10.030 ;
      RECT 14.160 2.030 14.450 10.030 ;
      RECT 14.940 2.030 15.230 10.030 ;
      RECT 15.720 2.030 16.010 10.030 ;
      RECT 16.500 2.030 16.790 10.030 ;
      RECT 17.280 2.030 17.570 10.030 ;
      RECT 18.060 2.030 18.350 10.030 ;
      RECT 18.840 2.030 19.130 10.030 ;
      RECT 19.620 2.030 19.910 10.030 ;
      RECT 20.400 2.030 20.690 10.030 ;
      RECT 21.960 2.030 22.250 10.030 ;
      RECT 22.740 2.030 23.030 10.030 ;
      RECT 23.520 2.030 23.810 10.030 ;
      RECT 24.300 2.030 24.590 10.030 ;
      RECT 25.080 2.030 25.370 10.030 ;
      RECT 25.860 2.030 26.150 10.030 ;
      RECT 26.640 2.030 26.930 10.030 ;
      RECT 27.420 2.030 27.710 10.030 ;
      RECT 28.200 2.030 28.490 10.030 ;
      RECT 28.980 2.030 29.270 10.030 ;
      RECT 29.760 2.030 30.050 10.030 ;
      RECT 30.540 2.030 30.830 10.030 ;
      RECT 31.320 2.030 31.610 10.030 ;
      RECT 32.100 2.030 32.390 10.030 ;
      RECT 32.880 2.030 33.170 10.030 ;
      RECT 33.660 2.030 33.950 10.030 ;
      RECT 34.440 2.030 34.730 10.030 ;
      RECT 35.220 2.030 35.510 10.030 ;
      RECT 36.000 2.030 36.290 10.030 ;
      RECT 36.780 2.030 37.070 10.030 ;
      RECT 37.560 2.030 37.850 10.030 ;
      RECT 38.340 2.030 38.630 10.030 ;
      RECT 39.120 2.030 39.410 10.030 ;
      RECT 39.900 2.030 40.190 10.030 ;
      RECT 40.680 2.030 40.970 10.030 ;
      RECT 21.180 2.030 21.470 10.270 ;
  END
END mirror_p_1to5_w8_l0p5

END LIBRARY
