VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_p_w2_l0p26
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_p_w2_l0p26 0 0 ;
  SIZE 17.690 BY 6.060 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.810 4.270 10.880 4.560 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.890 1.500 9.800 1.790 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.080 16.165 2.620 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.760 16.165 3.300 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 3.440 16.165 3.980 ;
    END
  END DB
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 17.510 0.680 ;
      LAYER met1 ;
        RECT 0.180 5.380 17.510 5.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 5.380 ;
      LAYER met1 ;
        RECT 17.010 0.680 17.510 5.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 7.870 1.480 8.200 1.810 ;
      RECT 8.410 1.480 8.740 1.810 ;
      RECT 8.950 1.480 9.280 1.810 ;
      RECT 9.490 1.480 9.820 1.810 ;
      RECT 1.660 2.070 1.990 3.990 ;
      RECT 2.200 2.070 2.530 3.990 ;
      RECT 2.740 2.070 3.070 3.990 ;
      RECT 3.280 2.070 3.610 3.990 ;
      RECT 3.820 2.070 4.150 3.990 ;
      RECT 4.360 2.070 4.690 3.990 ;
      RECT 4.900 2.070 5.230 3.990 ;
      RECT 5.440 2.070 5.770 3.990 ;
      RECT 5.980 2.070 6.310 3.990 ;
      RECT 6.520 2.070 6.850 3.990 ;
      RECT 7.060 2.070 7.390 3.990 ;
      RECT 7.600 2.070 7.930 3.990 ;
      RECT 8.140 2.070 8.470 3.990 ;
      RECT 8.680 2.070 9.010 3.990 ;
      RECT 9.220 2.070 9.550 3.990 ;
      RECT 9.760 2.070 10.090 3.990 ;
      RECT 10.300 2.070 10.630 3.990 ;
      RECT 10.840 2.070 11.170 3.990 ;
      RECT 11.380 2.070 11.710 3.990 ;
      RECT 11.920 2.070 12.250 3.990 ;
      RECT 12.460 2.070 12.790 3.990 ;
      RECT 13.000 2.070 13.330 3.990 ;
      RECT 13.540 2.070 13.870 3.990 ;
      RECT 14.080 2.070 14.410 3.990 ;
      RECT 14.620 2.070 14.950 3.990 ;
      RECT 15.160 2.070 15.490 3.990 ;
      RECT 15.700 2.070 16.030 3.990 ;
      RECT 6.790 4.250 7.120 4.580 ;
      RECT 7.330 4.250 7.660 4.580 ;
      RECT 10.030 4.250 10.360 4.580 ;
      RECT 10.570 4.250 10.900 4.580 ;
      RECT 0.180 0.680 0.680 5.380 ;
      RECT 1.930 4.250 2.260 5.380 ;
      RECT 2.470 4.250 2.800 5.380 ;
      RECT 3.010 4.250 3.340 5.380 ;
      RECT 3.550 4.250 3.880 5.380 ;
      RECT 4.090 4.250 4.420 5.380 ;
      RECT 4.630 4.250 4.960 5.380 ;
      RECT 5.170 4.250 5.500 5.380 ;
      RECT 5.710 4.250 6.040 5.380 ;
      RECT 6.250 4.250 6.580 5.380 ;
      RECT 11.110 4.250 11.440 5.380 ;
      RECT 11.650 4.250 11.980 5.380 ;
      RECT 12.190 4.250 12.520 5.380 ;
      RECT 12.730 4.250 13.060 5.380 ;
      RECT 13.270 4.250 13.600 5.380 ;
      RECT 13.810 4.250 14.140 5.380 ;
      RECT 14.350 4.250 14.680 5.380 ;
      RECT 14.890 4.250 15.220 5.380 ;
      RECT 15.430 4.250 15.760 5.380 ;
      RECT 0.180 5.380 17.010 5.880 ;
      RECT 17.010 0.680 17.510 5.880 ;
      RECT 0.180 0.180 17.510 0.680 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 4.030 ;
      RECT 2.220 2.030 2.510 4.030 ;
      RECT 2.760 2.030 3.050 4.030 ;
      RECT 3.300 2.030 3.590 4.030 ;
      RECT 3.840 2.030 4.130 4.030 ;
      RECT 4.380 2.030 4.670 4.030 ;
      RECT 4.920 2.030 5.210 4.030 ;
      RECT 5.460 2.030 5.750 4.030 ;
      RECT 6.000 2.030 6.290 4.030 ;
      RECT 6.540 2.030 6.830 4.030 ;
      RECT 7.080 2.030 7.370 4.030 ;
      RECT 7.620 2.030 7.910 4.030 ;
      RECT 8.160 2.030 8.450 4.030 ;
      RECT 8.700 2.030 8.990 4.030 ;
      RECT 9.240 2.030 9.530 4.030 ;
      RECT 9.780 2.030 10.070 4.030 ;
      RECT 10.320 2.030 10.610 4.030 ;
      RECT 10.860 2.030 11.150 4.030 ;
      RECT 11.400 2.030 11.690 4.030 ;
      RECT 11.940 2.030 12.230 4.030 ;
      RECT 12.480 2.030 12.770 4.030 ;
      RECT 13.020 2.030 13.310 4.030 ;
      RECT 13.560 2.030 13.850 4.030 ;
      RECT 14.100 2.030 14.390 4.030 ;
      RECT 14.640 2.030 14.930 4.030 ;
      RECT 15.180 2.030 15.470 4.030 ;
      RECT 15.720 2.030 16.010 4.030 ;
  END
END diffpair_p_w2_l0p26

END LIBRARY
