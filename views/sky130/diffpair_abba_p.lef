VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_abba_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN diffpair_abba_p 0 0 ;
  SIZE 12.450 BY 8.060 ;
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.160 6.270 8.290 6.560 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.440 1.500 7.010 1.790 ;
    END
  END GB
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.365 3.410 9.085 3.730 ;
    END
  END DA
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.645 3.870 7.805 4.190 ;
    END
  END S
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.925 4.330 6.525 4.650 ;
    END
  END DB
  PIN NW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 12.270 0.680 ;
      LAYER met1 ;
        RECT 0.180 7.380 12.270 7.880 ;
      LAYER met1 ;
        RECT 0.180 0.680 0.680 7.380 ;
      LAYER met1 ;
        RECT 11.770 0.680 12.270 7.380 ;
    END
  END NW
  OBS
    LAYER li1 ;
      RECT 5.420 1.480 5.750 1.810 ;
      RECT 6.700 1.480 7.030 1.810 ;
      RECT 1.660 2.070 1.990 5.990 ;
      RECT 2.940 2.070 3.270 5.990 ;
      RECT 3.500 2.070 3.830 5.990 ;
      RECT 4.780 2.070 5.110 5.990 ;
      RECT 6.060 2.070 6.390 5.990 ;
      RECT 7.340 2.070 7.670 5.990 ;
      RECT 8.620 2.070 8.950 5.990 ;
      RECT 9.180 2.070 9.510 5.990 ;
      RECT 10.460 2.070 10.790 5.990 ;
      RECT 4.140 6.250 4.470 6.580 ;
      RECT 7.980 6.250 8.310 6.580 ;
      RECT 0.180 0.680 0.680 7.380 ;
      RECT 2.300 6.250 2.630 7.380 ;
      RECT 9.820 6.250 10.150 7.380 ;
      RECT 0.180 7.380 11.770 7.880 ;
      RECT 11.770 0.680 12.270 7.880 ;
      RECT 0.180 0.180 12.270 0.680 ;
    LAYER met1 ;
      RECT 3.520 2.030 3.810 6.030 ;
      RECT 4.800 2.030 5.090 6.030 ;
      RECT 6.080 2.030 6.370 6.030 ;
      RECT 7.360 2.030 7.650 6.030 ;
      RECT 8.640 2.030 8.930 6.030 ;
      RECT 1.680 0.680 1.970 7.380 ;
      RECT 2.960 0.680 3.250 7.380 ;
      RECT 9.200 0.680 9.490 7.380 ;
      RECT 10.480 0.680 10.770 7.380 ;
  END
END diffpair_abba_p

END LIBRARY
