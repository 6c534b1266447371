VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_latch_sink
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_latch_sink 0 0 ;
  SIZE 20.160 BY 18.900 ;
  SYMMETRY X Y ;
  PIN IL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 15.740 4.560 16.180 ;
    END
  END IL
  PIN SEL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.240 1.700 0.720 2.100 ;
    END
  END SEL[0]
  PIN SEL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.240 2.500 0.720 2.900 ;
    END
  END SEL[1]
  PIN SEL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.240 3.300 0.720 3.700 ;
    END
  END SEL[2]
  PIN SEL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.240 4.100 0.720 4.500 ;
    END
  END SEL[3]
  PIN VBR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 13.460 4.560 13.700 ;
    END
  END VBR
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 20.160 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 10.410 0.090 11.220 0.890 ;
      RECT 12.820 0.090 13.630 0.890 ;
      RECT 15.230 0.090 16.550 0.890 ;
      RECT 18.150 0.090 19.980 0.890 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 4.140 0.180 4.640 0.780 ;
      RECT 7.140 0.180 7.640 0.780 ;
      RECT 10.410 0.890 10.710 9.540 ;
      RECT 12.820 0.890 13.120 17.540 ;
      RECT 15.230 0.890 15.530 13.540 ;
      RECT 16.250 0.890 16.550 13.540 ;
      RECT 18.150 0.890 18.450 17.540 ;
      RECT 19.170 0.890 19.470 17.540 ;
      RECT 9.760 1.000 10.060 1.700 ;
      RECT 12.170 1.000 12.470 2.500 ;
      RECT 14.580 1.000 14.880 3.300 ;
      RECT 17.500 1.000 17.800 4.100 ;
      RECT 10.920 1.540 11.220 11.160 ;
      RECT 13.330 1.540 13.630 17.540 ;
      RECT 15.740 1.540 16.040 13.540 ;
      RECT 18.660 1.540 18.960 17.540 ;
      RECT 19.680 1.540 19.980 17.540 ;
      RECT 9.710 1.700 10.110 2.100 ;
      RECT 12.120 2.500 12.520 2.900 ;
      RECT 14.530 3.300 14.930 3.700 ;
      RECT 17.450 4.100 17.850 4.500 ;
      RECT 0.500 4.850 0.900 5.200 ;
      RECT 1.920 4.850 2.620 5.200 ;
      RECT 3.785 4.850 4.895 5.200 ;
      RECT 6.035 4.850 8.785 5.200 ;
      RECT 0.470 5.200 0.930 6.300 ;
      RECT 1.790 5.200 2.750 6.730 ;
      RECT 3.610 5.200 5.070 5.960 ;
      RECT 5.930 5.200 8.890 6.230 ;
      RECT 0.470 10.530 0.930 11.110 ;
      RECT 1.790 10.530 2.750 11.750 ;
      RECT 3.610 10.530 5.070 12.240 ;
      RECT 5.930 10.530 8.890 12.880 ;
      RECT 0.500 11.110 0.900 11.460 ;
      RECT 1.920 11.750 2.620 12.100 ;
      RECT 3.785 12.240 4.895 12.440 ;
      RECT 6.035 12.880 8.785 13.080 ;
      RECT 2.615 13.460 4.080 13.700 ;
      RECT 4.560 13.460 6.415 13.700 ;
      RECT 3.240 13.935 3.940 15.490 ;
      RECT 5.090 13.935 5.790 15.490 ;
      RECT 2.665 15.740 4.080 16.180 ;
      RECT 4.560 15.740 6.365 16.180 ;
    LAYER Metal2 ;
      RECT 0.720 1.700 10.110 2.100 ;
      RECT 0.720 2.500 12.520 2.900 ;
      RECT 0.720 3.300 14.930 3.700 ;
      RECT 0.720 4.100 17.850 4.500 ;
      RECT 0.450 4.800 8.910 5.600 ;
      RECT 10.870 9.640 11.270 11.160 ;
      RECT 13.280 10.280 13.680 11.800 ;
      RECT 0.500 10.760 0.900 11.460 ;
      RECT 0.900 10.760 10.870 11.160 ;
      RECT 15.690 10.920 16.090 12.440 ;
      RECT 1.920 11.400 2.620 12.100 ;
      RECT 2.620 11.400 13.280 11.800 ;
      RECT 18.610 11.560 20.030 13.080 ;
      RECT 3.785 12.040 15.690 12.440 ;
      RECT 6.035 12.680 18.610 13.080 ;
      RECT 2.665 13.935 6.365 15.490 ;
      RECT 0.000 17.700 20.160 18.900 ;
    LAYER Metal3 ;
      RECT 5.335 4.850 6.035 15.060 ;
      RECT 5.285 5.200 5.335 14.710 ;
      RECT 6.035 5.200 6.085 14.710 ;
  END
END ph_ecl_latch_sink

END LIBRARY
