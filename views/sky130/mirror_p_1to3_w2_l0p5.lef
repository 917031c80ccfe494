VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_p_1to3_w2_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_1to3_w2_l0p5 0 0 ;
  SIZE 33.290 BY 6.060 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 3.440 31.765 3.980 ;
      LAYER met1 ;
        RECT 13.770 4.270 19.520 4.560 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.080 31.765 2.620 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.760 31.765 3.300 ;
    END
  END S
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 33.110 0.680 ;
      LAYER met1 ;
        RECT 0.180 5.380 33.110 5.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 5.380 ;
      LAYER met1 ;
        RECT 32.610 0.680 33.110 5.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 1.660 2.070 1.990 3.990 ;
      RECT 2.440 2.070 2.770 3.990 ;
      RECT 3.220 2.070 3.550 3.990 ;
      RECT 4.000 2.070 4.330 3.990 ;
      RECT 4.780 2.070 5.110 3.990 ;
      RECT 5.560 2.070 5.890 3.990 ;
      RECT 6.340 2.070 6.670 3.990 ;
      RECT 7.120 2.070 7.450 3.990 ;
      RECT 7.900 2.070 8.230 3.990 ;
      RECT 8.680 2.070 9.010 3.990 ;
      RECT 9.460 2.070 9.790 3.990 ;
      RECT 10.240 2.070 10.570 3.990 ;
      RECT 11.020 2.070 11.350 3.990 ;
      RECT 11.800 2.070 12.130 3.990 ;
      RECT 12.580 2.070 12.910 3.990 ;
      RECT 13.360 2.070 13.690 3.990 ;
      RECT 14.140 2.070 14.470 3.990 ;
      RECT 14.920 2.070 15.250 3.990 ;
      RECT 15.700 2.070 16.030 3.990 ;
      RECT 16.480 2.070 16.810 3.990 ;
      RECT 17.260 2.070 17.590 3.990 ;
      RECT 18.040 2.070 18.370 3.990 ;
      RECT 18.820 2.070 19.150 3.990 ;
      RECT 19.600 2.070 19.930 3.990 ;
      RECT 20.380 2.070 20.710 3.990 ;
      RECT 21.160 2.070 21.490 3.990 ;
      RECT 21.940 2.070 22.270 3.990 ;
      RECT 22.720 2.070 23.050 3.990 ;
      RECT 23.500 2.070 23.830 3.990 ;
      RECT 24.280 2.070 24.610 3.990 ;
      RECT 25.060 2.070 25.390 3.990 ;
      RECT 25.840 2.070 26.170 3.990 ;
      RECT 26.620 2.070 26.950 3.990 ;
      RECT 27.400 2.070 27.730 3.990 ;
      RECT 28.180 2.070 28.510 3.990 ;
      RECT 28.960 2.070 29.290 3.990 ;
      RECT 29.740 2.070 30.070 3.990 ;
      RECT 30.520 2.070 30.850 3.990 ;
      RECT 31.300 2.070 31.630 3.990 ;
      RECT 13.750 4.250 14.080 4.580 ;
      RECT 14.530 4.250 14.860 4.580 ;
      RECT 15.310 4.250 15.640 4.580 ;
      RECT 16.090 4.250 16.420 4.580 ;
      RECT 16.870 4.250 17.200 4.580 ;
      RECT 17.650 4.250 17.980 4.580 ;
      RECT 18.430 4.250 18.760 4.580 ;
      RECT 19.210 4.250 19.540 4.580 ;
      RECT 0.180 0.680 0.680 5.380 ;
      RECT 2.050 4.250 2.380 5.380 ;
      RECT 2.830 4.250 3.160 5.380 ;
      RECT 3.610 4.250 3.940 5.380 ;
      RECT 4.390 4.250 4.720 5.380 ;
      RECT 5.170 4.250 5.500 5.380 ;
      RECT 5.950 4.250 6.280 5.380 ;
      RECT 6.730 4.250 7.060 5.380 ;
      RECT 7.510 4.250 7.840 5.380 ;
      RECT 8.290 4.250 8.620 5.380 ;
      RECT 9.070 4.250 9.400 5.380 ;
      RECT 9.850 4.250 10.180 5.380 ;
      RECT 10.630 4.250 10.960 5.380 ;
      RECT 11.410 4.250 11.740 5.380 ;
      RECT 12.190 4.250 12.520 5.380 ;
      RECT 12.970 4.250 13.300 5.380 ;
      RECT 19.990 4.250 20.320 5.380 ;
      RECT 20.770 4.250 21.100 5.380 ;
      RECT 21.550 4.250 21.880 5.380 ;
      RECT 22.330 4.250 22.660 5.380 ;
      RECT 23.110 4.250 23.440 5.380 ;
      RECT 23.890 4.250 24.220 5.380 ;
      RECT 24.670 4.250 25.000 5.380 ;
      RECT 25.450 4.250 25.780 5.380 ;
      RECT 26.230 4.250 26.560 5.380 ;
      RECT 27.010 4.250 27.340 5.380 ;
      RECT 27.790 4.250 28.120 5.380 ;
      RECT 28.570 4.250 28.900 5.380 ;
      RECT 29.350 4.250 29.680 5.380 ;
      RECT 30.130 4.250 30.460 5.380 ;
      RECT 30.910 4.250 31.240 5.380 ;
      RECT 0.180 5.380 32.610 5.880 ;
      RECT 32.610 0.680 33.110 5.880 ;
      RECT 0.180 0.180 33.110 0.680 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 4.030 ;
      RECT 2.460 2.030 2.750 4.030 ;
      RECT 3.240 2.030 3.530 4.030 ;
      RECT 4.020 2.030 4.310 4.030 ;
      RECT 4.800 2.030 5.090 4.030 ;
      RECT 5.580 2.030 5.870 4.030 ;
      RECT 6.360 2.030 6.650 4.030 ;
      RECT 7.140 2.030 7.430 4.030 ;
      RECT 7.920 2.030 8.210 4.030 ;
      RECT 8.700 2.030 8.990 4.030 ;
      RECT 9.480 2.030 9.770 4.030 ;
      RECT 10.260 2.030 10.550 4.030 ;
      RECT 11.040 2.030 11.330 4.030 ;
      RECT 11.820 2.030 12.110 4.030 ;
      RECT 12.600 2.030 12.890 4.030 ;
      RECT 13.380 2.030 13.670 4.030 ;
      RECT 14.160 2.030 14.450 4.030 ;
      RECT 14.940 2.030 15.230 4.030 ;
      RECT 15.720 2.030 16.010 4.030 ;
      RECT 17.280 2.030 17.570 4.030 ;
      RECT 18.060 2.030 18.350 4.030 ;
      RECT 18.840 2.030 19.130 4.030 ;
      RECT 19.620 2.030 19.910 4.030 ;
      RECT 20.400 2.030 20.690 4.030 ;
      RECT 21.180 2.030 21.470 4.030 ;
      RECT 21.960 2.030 22.250 4.030 ;
      RECT 22.740 2.030 23.030 4.030 ;
      RECT 23.520 2.030 23.810 4.030 ;
      RECT 24.300 2.030 24.590 4.030 ;
      RECT 25.080 2.030 25.370 4.030 ;
      RECT 25.860 2.030 26.150 4.030 ;
      RECT 26.640 2.030 26.930 4.030 ;
      RECT 27.420 2.030 27.710 4.030 ;
      RECT 28.200 2.030 28.490 4.030 ;
      RECT 28.980 2.030 29.270 4.030 ;
      RECT 29.760 2.030 30.050 4.030 ;
      RECT 30.540 2.030 30.830 4.030 ;
      RECT 31.320 2.030 31.610 4.030 ;
      RECT 16.500 2.030 16.790 4.270 ;
  END
END mirror_p_1to3_w2_l0p5

END LIBRARY
