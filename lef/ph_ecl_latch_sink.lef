VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_latch_sink
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_latch_sink 0 0 ;
  SIZE 28.800 BY 18.900 ;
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
        RECT 0.000 0.000 28.800 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 4.140 0.180 4.640 0.780 ;
      RECT 7.140 0.180 7.640 0.780 ;
      RECT 27.740 0.180 28.240 0.780 ;
      RECT 10.040 0.400 10.440 0.800 ;
      RECT 11.060 0.400 11.460 0.800 ;
      RECT 12.660 0.400 13.060 0.800 ;
      RECT 13.680 0.400 14.080 0.800 ;
      RECT 14.700 0.400 15.100 0.800 ;
      RECT 16.300 0.400 16.700 0.800 ;
      RECT 17.320 0.400 17.720 0.800 ;
      RECT 18.340 0.400 18.740 0.800 ;
      RECT 19.360 0.400 19.760 0.800 ;
      RECT 20.960 0.400 21.360 0.800 ;
      RECT 21.980 0.400 22.380 0.800 ;
      RECT 23.000 0.400 23.400 0.800 ;
      RECT 24.020 0.400 24.420 0.800 ;
      RECT 25.040 0.400 25.440 0.800 ;
      RECT 26.060 0.400 26.460 0.800 ;
      RECT 27.080 0.400 27.480 0.800 ;
      RECT 10.090 0.800 10.390 9.400 ;
      RECT 11.110 0.800 11.410 9.400 ;
      RECT 12.710 0.800 13.010 9.400 ;
      RECT 13.730 0.800 14.030 9.400 ;
      RECT 14.750 0.800 15.050 9.400 ;
      RECT 16.350 0.800 16.650 9.400 ;
      RECT 17.370 0.800 17.670 9.400 ;
      RECT 18.390 0.800 18.690 9.400 ;
      RECT 19.410 0.800 19.710 9.400 ;
      RECT 21.010 0.800 21.310 9.400 ;
      RECT 22.030 0.800 22.330 9.400 ;
      RECT 23.050 0.800 23.350 9.400 ;
      RECT 24.070 0.800 24.370 9.400 ;
      RECT 25.090 0.800 25.390 9.400 ;
      RECT 26.110 0.800 26.410 9.400 ;
      RECT 27.130 0.800 27.430 9.400 ;
      RECT 9.390 1.700 9.790 2.100 ;
      RECT 9.440 2.100 9.740 5.160 ;
      RECT 12.010 2.500 12.410 2.900 ;
      RECT 12.060 2.900 12.360 5.160 ;
      RECT 15.650 3.300 16.050 3.700 ;
      RECT 15.700 3.700 16.000 5.160 ;
      RECT 20.310 4.100 20.710 4.500 ;
      RECT 20.360 4.500 20.660 5.160 ;
      RECT 10.670 5.400 10.830 9.300 ;
      RECT 13.290 5.400 13.450 9.300 ;
      RECT 14.310 5.400 14.470 9.300 ;
      RECT 16.930 5.400 17.090 9.300 ;
      RECT 17.950 5.400 18.110 9.300 ;
      RECT 18.970 5.400 19.130 9.300 ;
      RECT 21.590 5.400 21.750 9.300 ;
      RECT 22.610 5.400 22.770 9.300 ;
      RECT 23.630 5.400 23.790 9.300 ;
      RECT 24.650 5.400 24.810 9.300 ;
      RECT 25.670 5.400 25.830 9.300 ;
      RECT 26.690 5.400 26.850 9.300 ;
      RECT 10.600 9.300 10.900 10.170 ;
      RECT 13.220 9.300 13.520 9.650 ;
      RECT 14.240 9.300 14.540 10.170 ;
      RECT 16.860 9.300 17.160 9.650 ;
      RECT 17.880 9.300 18.180 9.650 ;
      RECT 18.900 9.300 19.200 10.170 ;
      RECT 21.520 9.300 21.820 9.650 ;
      RECT 22.540 9.300 22.840 9.650 ;
      RECT 23.560 9.300 23.860 9.650 ;
      RECT 24.580 9.300 24.880 9.650 ;
      RECT 25.600 9.300 25.900 9.650 ;
      RECT 26.620 9.300 26.920 10.170 ;
      RECT 13.220 9.650 14.240 9.950 ;
      RECT 16.860 9.650 18.900 9.950 ;
      RECT 21.520 9.650 26.620 9.950 ;
      RECT 13.220 9.950 13.520 10.170 ;
      RECT 16.860 9.950 17.160 10.170 ;
      RECT 17.880 9.950 18.180 10.170 ;
      RECT 21.520 9.950 21.820 10.170 ;
      RECT 22.540 9.950 22.840 10.170 ;
      RECT 23.560 9.950 23.860 10.170 ;
      RECT 24.580 9.950 24.880 10.170 ;
      RECT 25.600 9.950 25.900 10.170 ;
      RECT 10.520 10.170 10.980 10.470 ;
      RECT 13.140 10.170 13.600 10.470 ;
      RECT 14.160 10.170 14.620 10.470 ;
      RECT 16.780 10.170 17.240 10.470 ;
      RECT 17.800 10.170 18.260 10.470 ;
      RECT 18.820 10.170 19.280 10.470 ;
      RECT 21.440 10.170 21.900 10.470 ;
      RECT 22.460 10.170 22.920 10.470 ;
      RECT 23.480 10.170 23.940 10.470 ;
      RECT 24.500 10.170 24.960 10.470 ;
      RECT 25.520 10.170 25.980 10.470 ;
      RECT 26.540 10.170 27.000 10.470 ;
      RECT 2.615 13.460 4.080 13.700 ;
      RECT 4.560 13.460 6.415 13.700 ;
      RECT 3.240 13.935 3.940 15.490 ;
      RECT 5.090 13.935 5.790 15.490 ;
      RECT 13.140 14.460 13.600 15.260 ;
      RECT 14.160 14.460 14.620 15.260 ;
      RECT 10.520 14.780 10.980 15.260 ;
      RECT 21.440 14.890 21.900 15.260 ;
      RECT 22.460 14.890 22.920 15.260 ;
      RECT 23.480 14.890 23.940 15.260 ;
      RECT 24.500 14.890 24.960 15.260 ;
      RECT 25.520 14.890 25.980 15.260 ;
      RECT 26.540 14.890 27.000 15.260 ;
      RECT 16.810 15.060 17.210 15.110 ;
      RECT 17.830 15.060 18.230 15.110 ;
      RECT 18.850 15.060 19.250 15.110 ;
      RECT 16.780 15.110 17.240 15.410 ;
      RECT 17.800 15.110 18.260 15.410 ;
      RECT 18.820 15.110 19.280 15.410 ;
      RECT 10.550 15.260 10.950 15.460 ;
      RECT 13.170 15.260 13.570 15.460 ;
      RECT 14.190 15.260 14.590 15.460 ;
      RECT 21.470 15.260 21.870 15.460 ;
      RECT 22.490 15.260 22.890 15.460 ;
      RECT 23.510 15.260 23.910 15.460 ;
      RECT 24.530 15.260 24.930 15.460 ;
      RECT 25.550 15.260 25.950 15.460 ;
      RECT 26.570 15.260 26.970 15.460 ;
      RECT 16.810 15.410 17.210 15.460 ;
      RECT 17.830 15.410 18.230 15.460 ;
      RECT 18.850 15.410 19.250 15.460 ;
      RECT 2.665 15.740 4.080 16.180 ;
      RECT 4.560 15.740 6.365 16.180 ;
    LAYER Metal2 ;
      RECT 0.720 1.700 9.790 2.100 ;
      RECT 0.720 2.500 12.410 2.900 ;
      RECT 0.720 3.300 16.050 3.700 ;
      RECT 0.720 4.100 20.710 4.500 ;
      RECT 2.665 13.935 4.115 15.490 ;
      RECT 4.115 13.935 6.365 15.660 ;
      RECT 6.365 14.860 27.170 15.660 ;
      RECT 0.000 17.700 28.800 18.900 ;
  END
END ph_ecl_latch_sink

END LIBRARY
