VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_p_w10_l2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_p_w10_l2 0 0 ;
  SIZE 44.690 BY 14.060 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.220 12.270 30.470 12.560 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 18.780 1.500 25.910 1.790 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.390 43.165 5.390 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 5.530 43.165 8.530 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 8.670 43.165 11.670 ;
    END
  END DB
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 44.510 0.680 ;
      LAYER met1 ;
        RECT 0.180 13.380 44.510 13.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 13.380 ;
      LAYER met1 ;
        RECT 44.010 0.680 44.510 13.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 18.760 1.480 19.090 1.810 ;
      RECT 21.040 1.480 21.370 1.810 ;
      RECT 23.320 1.480 23.650 1.810 ;
      RECT 25.600 1.480 25.930 1.810 ;
      RECT 1.660 2.070 1.990 11.990 ;
      RECT 3.940 2.070 4.270 11.990 ;
      RECT 6.220 2.070 6.550 11.990 ;
      RECT 8.500 2.070 8.830 11.990 ;
      RECT 10.780 2.070 11.110 11.990 ;
      RECT 13.060 2.070 13.390 11.990 ;
      RECT 15.340 2.070 15.670 11.990 ;
      RECT 17.620 2.070 17.950 11.990 ;
      RECT 19.900 2.070 20.230 11.990 ;
      RECT 22.180 2.070 22.510 11.990 ;
      RECT 24.460 2.070 24.790 11.990 ;
      RECT 26.740 2.070 27.070 11.990 ;
      RECT 29.020 2.070 29.350 11.990 ;
      RECT 31.300 2.070 31.630 11.990 ;
      RECT 33.580 2.070 33.910 11.990 ;
      RECT 35.860 2.070 36.190 11.990 ;
      RECT 38.140 2.070 38.470 11.990 ;
      RECT 40.420 2.070 40.750 11.990 ;
      RECT 42.700 2.070 43.030 11.990 ;
      RECT 14.200 12.250 14.530 12.580 ;
      RECT 16.480 12.250 16.810 12.580 ;
      RECT 27.880 12.250 28.210 12.580 ;
      RECT 30.160 12.250 30.490 12.580 ;
      RECT 0.180 0.680 0.680 13.380 ;
      RECT 2.800 12.250 3.130 13.380 ;
      RECT 5.080 12.250 5.410 13.380 ;
      RECT 7.360 12.250 7.690 13.380 ;
      RECT 9.640 12.250 9.970 13.380 ;
      RECT 11.920 12.250 12.250 13.380 ;
      RECT 32.440 12.250 32.770 13.380 ;
      RECT 34.720 12.250 35.050 13.380 ;
      RECT 37.000 12.250 37.330 13.380 ;
      RECT 39.280 12.250 39.610 13.380 ;
      RECT 41.560 12.250 41.890 13.380 ;
      RECT 0.180 13.380 44.010 13.880 ;
      RECT 44.010 0.680 44.510 13.880 ;
      RECT 0.180 0.180 44.510 0.680 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 12.030 ;
      RECT 3.960 2.030 4.250 12.030 ;
      RECT 6.240 2.030 6.530 12.030 ;
      RECT 8.520 2.030 8.810 12.030 ;
      RECT 10.800 2.030 11.090 12.030 ;
      RECT 13.080 2.030 13.370 12.030 ;
      RECT 15.360 2.030 15.650 12.030 ;
      RECT 17.640 2.030 17.930 12.030 ;
      RECT 19.920 2.030 20.210 12.030 ;
      RECT 22.200 2.030 22.490 12.030 ;
      RECT 24.480 2.030 24.770 12.030 ;
      RECT 26.760 2.030 27.050 12.030 ;
      RECT 29.040 2.030 29.330 12.030 ;
      RECT 31.320 2.030 31.610 12.030 ;
      RECT 33.600 2.030 33.890 12.030 ;
      RECT 35.880 2.030 36.170 12.030 ;
      RECT 38.160 2.030 38.450 12.030 ;
      RECT 40.440 2.030 40.730 12.030 ;
      RECT 42.720 2.030 43.010 12.030 ;
  END
END diffpair_p_w10_l2

END LIBRARY
