VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_p_w6_l4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_p_w6_l4 0 0 ;
  SIZE 63.570 BY 10.060 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.660 8.270 46.910 8.560 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 25.220 1.500 38.350 1.790 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.085 62.045 3.955 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 4.095 62.045 5.965 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 6.105 62.045 7.975 ;
    END
  END DB
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 63.390 0.680 ;
      LAYER met1 ;
        RECT 0.180 9.380 63.390 9.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 9.380 ;
      LAYER met1 ;
        RECT 62.890 0.680 63.390 9.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 25.200 1.480 25.530 1.810 ;
      RECT 29.480 1.480 29.810 1.810 ;
      RECT 33.760 1.480 34.090 1.810 ;
      RECT 38.040 1.480 38.370 1.810 ;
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
      RECT 16.640 8.250 16.970 8.580 ;
      RECT 20.920 8.250 21.250 8.580 ;
      RECT 42.320 8.250 42.650 8.580 ;
      RECT 46.600 8.250 46.930 8.580 ;
      RECT 0.180 0.680 0.680 9.380 ;
      RECT 3.800 8.250 4.130 9.380 ;
      RECT 8.080 8.250 8.410 9.380 ;
      RECT 12.360 8.250 12.690 9.380 ;
      RECT 50.880 8.250 51.210 9.380 ;
      RECT 55.160 8.250 55.490 9.380 ;
      RECT 59.440 8.250 59.770 9.380 ;
      RECT 0.180 9.380 62.890 9.880 ;
      RECT 62.890 0.680 63.390 9.880 ;
      RECT 0.180 0.180 63.390 0.680 ;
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
  END
END diffpair_p_w6_l4

END LIBRARY
