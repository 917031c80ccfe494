VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_abba_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_abba_p 0 0 ;
  SIZE 29.250 BY 8.060 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.000 6.270 19.250 6.560 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.560 1.500 16.690 1.790 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 2.080 27.725 3.285 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 3.425 27.725 4.630 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.525 4.770 27.725 5.975 ;
    END
  END DB
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 29.070 0.680 ;
      LAYER met1 ;
        RECT 0.180 7.380 29.070 7.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 7.380 ;
      LAYER met1 ;
        RECT 28.570 0.680 29.070 7.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 12.540 1.480 12.870 1.810 ;
      RECT 13.820 1.480 14.150 1.810 ;
      RECT 15.100 1.480 15.430 1.810 ;
      RECT 16.380 1.480 16.710 1.810 ;
      RECT 1.660 2.070 1.990 5.990 ;
      RECT 2.940 2.070 3.270 5.990 ;
      RECT 4.220 2.070 4.550 5.990 ;
      RECT 5.500 2.070 5.830 5.990 ;
      RECT 6.780 2.070 7.110 5.990 ;
      RECT 8.060 2.070 8.390 5.990 ;
      RECT 9.340 2.070 9.670 5.990 ;
      RECT 10.620 2.070 10.950 5.990 ;
      RECT 11.900 2.070 12.230 5.990 ;
      RECT 13.180 2.070 13.510 5.990 ;
      RECT 14.460 2.070 14.790 5.990 ;
      RECT 15.740 2.070 16.070 5.990 ;
      RECT 17.020 2.070 17.350 5.990 ;
      RECT 18.300 2.070 18.630 5.990 ;
      RECT 19.580 2.070 19.910 5.990 ;
      RECT 20.860 2.070 21.190 5.990 ;
      RECT 22.140 2.070 22.470 5.990 ;
      RECT 23.420 2.070 23.750 5.990 ;
      RECT 24.700 2.070 25.030 5.990 ;
      RECT 25.980 2.070 26.310 5.990 ;
      RECT 27.260 2.070 27.590 5.990 ;
      RECT 9.980 6.250 10.310 6.580 ;
      RECT 11.260 6.250 11.590 6.580 ;
      RECT 17.660 6.250 17.990 6.580 ;
      RECT 18.940 6.250 19.270 6.580 ;
      RECT 0.180 0.680 0.680 7.380 ;
      RECT 2.300 6.250 2.630 7.380 ;
      RECT 3.580 6.250 3.910 7.380 ;
      RECT 4.860 6.250 5.190 7.380 ;
      RECT 6.140 6.250 6.470 7.380 ;
      RECT 7.420 6.250 7.750 7.380 ;
      RECT 8.700 6.250 9.030 7.380 ;
      RECT 20.220 6.250 20.550 7.380 ;
      RECT 21.500 6.250 21.830 7.380 ;
      RECT 22.780 6.250 23.110 7.380 ;
      RECT 24.060 6.250 24.390 7.380 ;
      RECT 25.340 6.250 25.670 7.380 ;
      RECT 26.620 6.250 26.950 7.380 ;
      RECT 0.180 7.380 28.570 7.880 ;
      RECT 28.570 0.680 29.070 7.880 ;
      RECT 0.180 0.180 29.070 0.680 ;
    LAYER met1 ;
      RECT 1.680 2.030 1.970 6.030 ;
      RECT 2.960 2.030 3.250 6.030 ;
      RECT 4.240 2.030 4.530 6.030 ;
      RECT 5.520 2.030 5.810 6.030 ;
      RECT 6.800 2.030 7.090 6.030 ;
      RECT 8.080 2.030 8.370 6.030 ;
      RECT 9.360 2.030 9.650 6.030 ;
      RECT 10.640 2.030 10.930 6.030 ;
      RECT 11.920 2.030 12.210 6.030 ;
      RECT 13.200 2.030 13.490 6.030 ;
      RECT 14.480 2.030 14.770 6.030 ;
      RECT 15.760 2.030 16.050 6.030 ;
      RECT 17.040 2.030 17.330 6.030 ;
      RECT 18.320 2.030 18.610 6.030 ;
      RECT 19.600 2.030 19.890 6.030 ;
      RECT 20.880 2.030 21.170 6.030 ;
      RECT 22.160 2.030 22.450 6.030 ;
      RECT 23.440 2.030 23.730 6.030 ;
      RECT 24.720 2.030 25.010 6.030 ;
      RECT 26.000 2.030 26.290 6.030 ;
      RECT 27.280 2.030 27.570 6.030 ;
  END
END diffpair_abba_p

END LIBRARY
