VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_p_w1p55_l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_p_w1p55_l0p5 0 0 ;
  SIZE 22.370 BY 5.610 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 3.820 14.060 4.110 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.870 1.500 12.500 1.790 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.080 20.845 2.470 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.610 20.845 3.000 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 3.140 20.845 3.530 ;
    END
  END DB
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 22.190 0.680 ;
      LAYER met1 ;
        RECT 0.180 4.930 22.190 5.430 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 4.930 ;
      LAYER met1 ;
        RECT 21.690 0.680 22.190 4.930 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 9.850 1.480 10.180 1.810 ;
      RECT 10.630 1.480 10.960 1.810 ;
      RECT 11.410 1.480 11.740 1.810 ;
      RECT 12.190 1.480 12.520 1.810 ;
      RECT 1.660 2.070 1.990 3.540 ;
      RECT 2.440 2.070 2.770 3.540 ;
      RECT 3.220 2.070 3.550 3.540 ;
      RECT 4.000 2.070 4.330 3.540 ;
      RECT 4.780 2.070 5.110 3.540 ;
      RECT 5.560 2.070 5.890 3.540 ;
      RECT 6.340 2.070 6.670 3.540 ;
      RECT 7.120 2.070 7.450 3.540 ;
      RECT 7.900 2.070 8.230 3.540 ;
      RECT 8.680 2.070 9.010 3.540 ;
      RECT 9.460 2.070 9.790 3.540 ;
      RECT 10.240 2.070 10.570 3.540 ;
      RECT 11.020 2.070 11.350 3.540 ;
      RECT 11.800 2.070 12.130 3.540 ;
      RECT 12.580 2.070 12.910 3.540 ;
      RECT 13.360 2.070 13.690 3.540 ;
      RECT 14.140 2.070 14.470 3.540 ;
      RECT 14.920 2.070 15.250 3.540 ;
      RECT 15.700 2.070 16.030 3.540 ;
      RECT 16.480 2.070 16.810 3.540 ;
      RECT 17.260 2.070 17.590 3.540 ;
      RECT 18.040 2.070 18.370 3.540 ;
      RECT 18.820 2.070 19.150 3.540 ;
      RECT 19.600 2.070 19.930 3.540 ;
      RECT 20.380 2.070 20.710 3.540 ;
      RECT 8.290 3.800 8.620 4.130 ;
      RECT 9.070 3.800 9.400 4.130 ;
      RECT 12.970 3.800 13.300 4.130 ;
      RECT 13.750 3.800 14.080 4.130 ;
      RECT 0.180 0.680 0.680 4.930 ;
      RECT 2.050 3.800 2.380 4.930 ;
      RECT 2.830 3.800 3.160 4.930 ;
      RECT 3.610 3.800 3.940 4.930 ;
      RECT 4.390 3.800 4.720 4.930 ;
      RECT 5.170 3.800 5.500 4.930 ;
      RECT 5.950 3.800 6.280 4.930 ;
      RECT 6.730 3.800 7.060 4.930 ;
      RECT 7.510 3.800 7.840 4.930 ;
      RECT 14.530 3.800 14.860 4.930 ;
      RECT 15.310 3.800 15.640 4.930 ;
      RECT 16.090 3.800 16.420 4.930 ;
      RECT 16.870 3.800 17.200 4.930 ;
      RECT 17.650 3.800 17.980 4.930 ;
      RECT 18.430 3.800 18.760 4.930 ;
      RECT 19.210 3.800 19.540 4.930 ;
      RECT 19.990 3.800 20.320 4.930 ;
      RECT 0.180 4.930 21.690 5.430 ;
      RECT 21.690 0.680 22.190 5.430 ;
      RECT 0.180 0.180 22.190 0.680 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 3.580 ;
      RECT 2.460 2.030 2.750 3.580 ;
      RECT 3.240 2.030 3.530 3.580 ;
      RECT 4.020 2.030 4.310 3.580 ;
      RECT 4.800 2.030 5.090 3.580 ;
      RECT 5.580 2.030 5.870 3.580 ;
      RECT 6.360 2.030 6.650 3.580 ;
      RECT 7.140 2.030 7.430 3.580 ;
      RECT 7.920 2.030 8.210 3.580 ;
      RECT 8.700 2.030 8.990 3.580 ;
      RECT 9.480 2.030 9.770 3.580 ;
      RECT 10.260 2.030 10.550 3.580 ;
      RECT 11.040 2.030 11.330 3.580 ;
      RECT 11.820 2.030 12.110 3.580 ;
      RECT 12.600 2.030 12.890 3.580 ;
      RECT 13.380 2.030 13.670 3.580 ;
      RECT 14.160 2.030 14.450 3.580 ;
      RECT 14.940 2.030 15.230 3.580 ;
      RECT 15.720 2.030 16.010 3.580 ;
      RECT 16.500 2.030 16.790 3.580 ;
      RECT 17.280 2.030 17.570 3.580 ;
      RECT 18.060 2.030 18.350 3.580 ;
      RECT 18.840 2.030 19.130 3.580 ;
      RECT 19.620 2.030 19.910 3.580 ;
      RECT 20.400 2.030 20.690 3.580 ;
  END
END diffpair_p_w1p55_l0p5

END LIBRARY
