VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_latch_sink
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_latch_sink 0 0 ;
  SIZE 81.120 BY 18.900 ;
  SYMMETRY X Y ;
  PIN IL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 40.560 16.800 41.040 17.600 ;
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
        RECT 40.560 12.400 41.040 13.000 ;
    END
  END VBR
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 81.120 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.880 0.180 3.380 0.780 ;
      RECT 9.580 0.180 10.080 0.780 ;
      RECT 16.280 0.180 16.780 0.780 ;
      RECT 22.980 0.180 23.480 0.780 ;
      RECT 29.680 0.180 30.180 0.780 ;
      RECT 36.380 0.180 36.880 0.780 ;
      RECT 43.080 0.180 43.580 0.780 ;
      RECT 49.780 0.180 50.280 0.780 ;
      RECT 56.480 0.180 56.980 0.780 ;
      RECT 63.180 0.180 63.680 0.780 ;
      RECT 69.880 0.180 70.380 0.780 ;
      RECT 76.580 0.180 77.080 0.780 ;
      RECT 5.240 0.400 5.640 9.600 ;
      RECT 6.500 0.400 6.900 9.600 ;
      RECT 11.940 0.400 12.340 9.600 ;
      RECT 13.200 0.400 13.600 9.600 ;
      RECT 18.640 0.400 19.040 9.600 ;
      RECT 19.900 0.400 20.300 9.600 ;
      RECT 25.340 0.400 25.740 9.600 ;
      RECT 26.600 0.400 27.000 9.600 ;
      RECT 32.040 0.400 32.440 9.600 ;
      RECT 33.300 0.400 33.700 9.600 ;
      RECT 38.740 0.400 39.140 9.600 ;
      RECT 40.000 0.400 40.400 9.600 ;
      RECT 45.440 0.400 45.840 9.600 ;
      RECT 46.700 0.400 47.100 9.600 ;
      RECT 52.140 0.400 52.540 9.600 ;
      RECT 53.400 0.400 53.800 9.600 ;
      RECT 58.840 0.400 59.240 9.600 ;
      RECT 60.100 0.400 60.500 9.600 ;
      RECT 65.540 0.400 65.940 9.600 ;
      RECT 66.800 0.400 67.200 9.600 ;
      RECT 72.240 0.400 72.640 9.600 ;
      RECT 73.500 0.400 73.900 9.600 ;
      RECT 78.940 0.400 79.340 9.600 ;
      RECT 80.200 0.400 80.600 9.600 ;
      RECT 5.870 1.700 6.270 2.100 ;
      RECT 5.920 2.100 6.220 7.290 ;
      RECT 12.570 2.500 12.970 2.900 ;
      RECT 19.270 2.500 19.670 2.900 ;
      RECT 12.620 2.900 12.920 7.290 ;
      RECT 19.320 2.900 19.620 7.290 ;
      RECT 25.970 3.300 26.370 3.700 ;
      RECT 32.670 3.300 33.070 3.700 ;
      RECT 39.370 3.300 39.770 3.700 ;
      RECT 26.020 3.700 26.320 7.290 ;
      RECT 32.720 3.700 33.020 7.290 ;
      RECT 39.420 3.700 39.720 7.290 ;
      RECT 46.070 4.100 46.470 4.500 ;
      RECT 52.770 4.100 53.170 4.500 ;
      RECT 59.470 4.100 59.870 4.500 ;
      RECT 66.170 4.100 66.570 4.500 ;
      RECT 72.870 4.100 73.270 4.500 ;
      RECT 79.570 4.100 79.970 4.500 ;
      RECT 46.120 4.500 46.420 7.290 ;
      RECT 52.820 4.500 53.120 7.290 ;
      RECT 59.520 4.500 59.820 7.290 ;
      RECT 66.220 4.500 66.520 7.290 ;
      RECT 72.920 4.500 73.220 7.290 ;
      RECT 79.620 4.500 79.920 7.290 ;
      RECT 5.990 7.600 6.150 9.300 ;
      RECT 12.690 7.600 12.850 9.300 ;
      RECT 19.390 7.600 19.550 9.300 ;
      RECT 26.090 7.600 26.250 9.300 ;
      RECT 32.790 7.600 32.950 9.300 ;
      RECT 39.490 7.600 39.650 9.300 ;
      RECT 46.190 7.600 46.350 9.300 ;
      RECT 52.890 7.600 53.050 9.300 ;
      RECT 59.590 7.600 59.750 9.300 ;
      RECT 66.290 7.600 66.450 9.300 ;
      RECT 72.990 7.600 73.150 9.300 ;
      RECT 79.690 7.600 79.850 9.300 ;
      RECT 5.920 9.300 6.220 10.980 ;
      RECT 12.620 9.300 12.920 10.980 ;
      RECT 19.320 9.300 19.620 10.980 ;
      RECT 26.020 9.300 26.320 10.980 ;
      RECT 32.720 9.300 33.020 10.980 ;
      RECT 39.420 9.300 39.720 10.980 ;
      RECT 46.120 9.300 46.420 10.980 ;
      RECT 52.820 9.300 53.120 10.980 ;
      RECT 59.520 9.300 59.820 10.980 ;
      RECT 66.220 9.300 66.520 10.980 ;
      RECT 72.920 9.300 73.220 10.980 ;
      RECT 79.620 9.300 79.920 10.980 ;
      RECT 0.740 10.520 1.040 10.980 ;
      RECT 7.440 10.520 7.740 10.980 ;
      RECT 14.140 10.520 14.440 10.980 ;
      RECT 20.840 10.520 21.140 10.980 ;
      RECT 27.540 10.520 27.840 10.980 ;
      RECT 34.240 10.520 34.540 10.980 ;
      RECT 40.940 10.520 41.240 10.980 ;
      RECT 47.640 10.520 47.940 10.980 ;
      RECT 54.340 10.520 54.640 10.980 ;
      RECT 61.040 10.520 61.340 10.980 ;
      RECT 67.740 10.520 68.040 10.980 ;
      RECT 74.440 10.520 74.740 10.980 ;
      RECT 0.690 10.550 0.740 10.950 ;
      RECT 1.040 10.550 1.090 10.950 ;
      RECT 7.390 10.550 7.440 10.950 ;
      RECT 7.740 10.550 7.790 10.950 ;
      RECT 14.090 10.550 14.140 10.950 ;
      RECT 14.440 10.550 14.490 10.950 ;
      RECT 20.790 10.550 20.840 10.950 ;
      RECT 21.140 10.550 21.190 10.950 ;
      RECT 27.490 10.550 27.540 10.950 ;
      RECT 27.840 10.550 27.890 10.950 ;
      RECT 34.190 10.550 34.240 10.950 ;
      RECT 34.540 10.550 34.590 10.950 ;
      RECT 40.890 10.550 40.940 10.950 ;
      RECT 41.240 10.550 41.290 10.950 ;
      RECT 47.590 10.550 47.640 10.950 ;
      RECT 47.940 10.550 47.990 10.950 ;
      RECT 54.290 10.550 54.340 10.950 ;
      RECT 54.640 10.550 54.690 10.950 ;
      RECT 60.990 10.550 61.040 10.950 ;
      RECT 61.340 10.550 61.390 10.950 ;
      RECT 67.690 10.550 67.740 10.950 ;
      RECT 68.040 10.550 68.090 10.950 ;
      RECT 74.390 10.550 74.440 10.950 ;
      RECT 74.740 10.550 74.790 10.950 ;
      RECT 3.290 12.400 40.560 13.000 ;
      RECT 41.040 12.400 76.990 13.000 ;
      RECT 76.990 12.400 77.590 13.640 ;
      RECT 3.290 13.000 3.890 13.640 ;
      RECT 9.990 13.000 10.590 13.640 ;
      RECT 16.690 13.000 17.290 13.640 ;
      RECT 23.390 13.000 23.990 13.640 ;
      RECT 30.090 13.000 30.690 13.640 ;
      RECT 36.790 13.000 37.390 13.640 ;
      RECT 43.490 13.000 44.090 13.640 ;
      RECT 50.190 13.000 50.790 13.640 ;
      RECT 56.890 13.000 57.490 13.640 ;
      RECT 63.590 13.000 64.190 13.640 ;
      RECT 70.290 13.000 70.890 13.640 ;
      RECT 2.615 13.640 4.565 13.880 ;
      RECT 9.315 13.640 11.265 13.880 ;
      RECT 16.015 13.640 17.965 13.880 ;
      RECT 22.715 13.640 24.665 13.880 ;
      RECT 29.415 13.640 31.365 13.880 ;
      RECT 36.115 13.640 38.065 13.880 ;
      RECT 42.815 13.640 44.765 13.880 ;
      RECT 49.515 13.640 51.465 13.880 ;
      RECT 56.215 13.640 58.165 13.880 ;
      RECT 62.915 13.640 64.865 13.880 ;
      RECT 69.615 13.640 71.565 13.880 ;
      RECT 76.315 13.640 78.265 13.880 ;
      RECT 3.240 14.115 3.940 15.670 ;
      RECT 9.940 14.115 10.640 15.670 ;
      RECT 16.640 14.115 17.340 15.670 ;
      RECT 23.340 14.115 24.040 15.670 ;
      RECT 30.040 14.115 30.740 15.670 ;
      RECT 36.740 14.115 37.440 15.670 ;
      RECT 43.440 14.115 44.140 15.670 ;
      RECT 50.140 14.115 50.840 15.670 ;
      RECT 56.840 14.115 57.540 15.670 ;
      RECT 63.540 14.115 64.240 15.670 ;
      RECT 70.240 14.115 70.940 15.670 ;
      RECT 76.940 14.115 77.640 15.670 ;
      RECT 2.665 15.910 4.515 16.150 ;
      RECT 9.365 15.910 11.215 16.150 ;
      RECT 16.065 15.910 17.915 16.150 ;
      RECT 22.765 15.910 24.615 16.150 ;
      RECT 29.465 15.910 31.315 16.150 ;
      RECT 36.165 15.910 38.015 16.150 ;
      RECT 42.865 15.910 44.715 16.150 ;
      RECT 49.565 15.910 51.415 16.150 ;
      RECT 56.265 15.910 58.115 16.150 ;
      RECT 62.965 15.910 64.815 16.150 ;
      RECT 69.665 15.910 71.515 16.150 ;
      RECT 76.365 15.910 78.215 16.150 ;
      RECT 3.090 16.150 4.090 16.800 ;
      RECT 9.790 16.150 10.790 16.800 ;
      RECT 16.490 16.150 17.490 16.800 ;
      RECT 23.190 16.150 24.190 16.800 ;
      RECT 29.890 16.150 30.890 16.800 ;
      RECT 36.590 16.150 37.590 16.800 ;
      RECT 43.290 16.150 44.290 16.800 ;
      RECT 49.990 16.150 50.990 16.800 ;
      RECT 56.690 16.150 57.690 16.800 ;
      RECT 63.390 16.150 64.390 16.800 ;
      RECT 70.090 16.150 71.090 16.800 ;
      RECT 76.790 16.150 77.790 17.600 ;
      RECT 3.090 16.800 40.560 17.600 ;
      RECT 41.040 16.800 76.790 17.600 ;
    LAYER Metal2 ;
      RECT 0.720 1.700 6.270 2.100 ;
      RECT 0.720 2.500 19.670 2.900 ;
      RECT 0.720 3.300 39.770 3.700 ;
      RECT 0.720 4.100 79.970 4.500 ;
      RECT 0.690 10.450 3.990 11.050 ;
      RECT 7.390 10.450 10.690 11.050 ;
      RECT 14.090 10.450 17.390 11.050 ;
      RECT 20.790 10.450 24.090 11.050 ;
      RECT 27.490 10.450 30.790 11.050 ;
      RECT 34.190 10.450 37.490 11.050 ;
      RECT 40.890 10.450 44.190 11.050 ;
      RECT 47.590 10.450 50.890 11.050 ;
      RECT 54.290 10.450 57.590 11.050 ;
      RECT 60.990 10.450 64.290 11.050 ;
      RECT 67.690 10.450 70.990 11.050 ;
      RECT 74.390 10.450 77.690 11.050 ;
      RECT 3.190 11.050 3.990 14.115 ;
      RECT 9.890 11.050 10.690 14.115 ;
      RECT 16.590 11.050 17.390 14.115 ;
      RECT 23.290 11.050 24.090 14.115 ;
      RECT 29.990 11.050 30.790 14.115 ;
      RECT 36.690 11.050 37.490 14.115 ;
      RECT 43.390 11.050 44.190 14.115 ;
      RECT 50.090 11.050 50.890 14.115 ;
      RECT 56.790 11.050 57.590 14.115 ;
      RECT 63.490 11.050 64.290 14.115 ;
      RECT 70.190 11.050 70.990 14.115 ;
      RECT 76.890 11.050 77.690 14.115 ;
      RECT 2.665 14.115 4.515 15.670 ;
      RECT 9.365 14.115 11.215 15.670 ;
      RECT 16.065 14.115 17.915 15.670 ;
      RECT 22.765 14.115 24.615 15.670 ;
      RECT 29.465 14.115 31.315 15.670 ;
      RECT 36.165 14.115 38.015 15.670 ;
      RECT 42.865 14.115 44.715 15.670 ;
      RECT 49.565 14.115 51.415 15.670 ;
      RECT 56.265 14.115 58.115 15.670 ;
      RECT 62.965 14.115 64.815 15.670 ;
      RECT 69.665 14.115 71.515 15.670 ;
      RECT 76.365 14.115 78.215 15.670 ;
      RECT 0.000 17.700 81.120 18.900 ;
  END
END ph_ecl_latch_sink

END LIBRARY
