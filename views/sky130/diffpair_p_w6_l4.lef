VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_p_w6_l4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_p_w6_l4 0 0 ;
  SIZE 89.250 BY 10.060 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 29.500 8.270 59.750 8.560 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 38.060 1.500 51.190 1.790 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.085 87.725 3.955 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 4.095 87.725 5.965 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 6.105 87.725 7.975 ;
    END
  END DB
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 89.070 0.680 ;
      LAYER met1 ;
        RECT 0.180 9.380 89.070 9.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 9.380 ;
      LAYER met1 ;
        RECT 88.570 0.680 89.070 9.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 38.040 1.480 38.370 1.810 ;
      RECT 42.320 1.480 42.650 1.810 ;
      RECT 46.600 1.480 46.930 1.810 ;
      RECT 50.880 1.480 51.210 1.810 ;
      RECT 1.660 2.070 1.990 7.990 ;
      RECT 5.940 2.070 6.270 7.990 ;
      RECT 10.220 2.070 10.550 7.990 ;
      RECT 14.500 2.070 14.830 7.990 ;
      RECT 18.780 2.070 19.110 7.990 ;
      RECT 23.060 2.070 23.390 7.990 ;
      RECT 27.340 2.070 27.670 7.990 ;
      RECT 31.620 2.070 31.950 7.990 ;
      RECT 35.900 2.070 36.230 7.990 ;
      RECT 40.180 2.070 40.510 7.990 ;
      RECT 44.460 2.070 44.790 7.990 ;
      RECT 48.740 2.070 49.070 7.990 ;
      RECT 53.020 2.070 53.350 7.990 ;
      RECT 57.300 2.070 57.630 7.990 ;
      RECT 61.580 2.070 61.910 7.990 ;
      RECT 65.860 2.070 66.190 7.990 ;
      RECT 70.140 2.070 70.470 7.990 ;
      RECT 74.420 2.070 74.750 7.990 ;
      RECT 78.700 2.070 79.030 7.990 ;
      RECT 82.980 2.070 83.310 7.990 ;
      RECT 87.260 2.070 87.590 7.990 ;
      RECT 29.480 8.250 29.810 8.580 ;
      RECT 33.760 8.250 34.090 8.580 ;
      RECT 55.160 8.250 55.490 8.580 ;
      RECT 59.440 8.250 59.770 8.580 ;
      RECT 0.180 0.680 0.680 9.380 ;
      RECT 3.800 8.250 4.130 9.380 ;
      RECT 8.080 8.250 8.410 9.380 ;
      RECT 12.360 8.250 12.690 9.380 ;
      RECT 16.640 8.250 16.970 9.380 ;
      RECT 20.920 8.250 21.250 9.380 ;
      RECT 25.200 8.250 25.530 9.380 ;
      RECT 63.720 8.250 64.050 9.380 ;
      RECT 68.000 8.250 68.330 9.380 ;
      RECT 72.280 8.250 72.610 9.380 ;
      RECT 76.560 8.250 76.890 9.380 ;
      RECT 80.840 8.250 81.170 9.380 ;
      RECT 85.120 8.250 85.450 9.380 ;
      RECT 0.180 9.380 88.570 9.880 ;
      RECT 88.570 0.680 89.070 9.880 ;
      RECT 0.180 0.180 89.070 0.680 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 8.030 ;
      RECT 5.960 2.030 6.250 8.030 ;
      RECT 10.240 2.030 10.530 8.030 ;
      RECT 14.520 2.030 14.810 8.030 ;
      RECT 18.800 2.030 19.090 8.030 ;
      RECT 23.080 2.030 23.370 8.030 ;
      RECT 27.360 2.030 27.650 8.030 ;
      RECT 31.640 2.030 31.930 8.030 ;
      RECT 35.920 2.030 36.210 8.030 ;
      RECT 40.200 2.030 40.490 8.030 ;
      RECT 44.480 2.030 44.770 8.030 ;
      RECT 48.760 2.030 49.050 8.030 ;
      RECT 53.040 2.030 53.330 8.030 ;
      RECT 57.320 2.030 57.610 8.030 ;
      RECT 61.600 2.030 61.890 8.030 ;
      RECT 65.880 2.030 66.170 8.030 ;
      RECT 70.160 2.030 70.450 8.030 ;
      RECT 74.440 2.030 74.730 8.030 ;
      RECT 78.720 2.030 79.010 8.030 ;
      RECT 83.000 2.030 83.290 8.030 ;
      RECT 87.280 2.030 87.570 8.030 ;
  END
END diffpair_p_w6_l4

END LIBRARY
