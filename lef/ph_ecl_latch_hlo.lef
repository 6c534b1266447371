VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_latch_hlo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_latch_hlo 0 0 ;
  SIZE 84.480 BY 18.900 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.560 2.000 29.040 3.700 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.280 2.000 11.760 3.700 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.200 2.000 37.680 3.700 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.360 2.000 57.840 3.700 ;
    END
  END D_N
  PIN IL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.240 2.000 72.720 3.700 ;
    END
  END IL
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 54.480 13.000 54.960 13.800 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.040 13.000 41.520 13.800 ;
    END
  END Q_N
  PIN VBR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.920 2.000 20.400 3.700 ;
    END
  END VBR
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.700 84.480 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 84.480 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 19.140 0.180 19.640 0.780 ;
      RECT 44.140 0.180 44.640 0.780 ;
      RECT 64.140 0.180 64.640 0.780 ;
      RECT 79.480 0.180 79.980 0.780 ;
      RECT 21.805 0.520 23.325 0.570 ;
      RECT 21.585 0.570 23.545 0.870 ;
      RECT 21.805 0.870 23.325 0.920 ;
      RECT 82.640 1.270 83.040 1.340 ;
      RECT 82.610 1.340 83.070 1.600 ;
      RECT 82.640 1.600 83.040 1.670 ;
      RECT 70.840 2.050 71.240 7.740 ;
      RECT 21.585 2.400 23.545 3.150 ;
      RECT 64.120 2.800 64.520 7.740 ;
      RECT 11.320 3.200 11.720 7.740 ;
      RECT 19.960 3.200 20.360 7.740 ;
      RECT 28.600 3.200 29.000 7.740 ;
      RECT 37.240 3.200 37.640 7.740 ;
      RECT 57.400 3.200 57.800 7.740 ;
      RECT 50.990 3.970 51.390 7.740 ;
      RECT 3.160 4.000 3.560 7.740 ;
      RECT 81.440 4.000 81.840 11.350 ;
      RECT 44.290 4.770 44.690 7.740 ;
      RECT 2.615 7.740 6.415 7.980 ;
      RECT 11.165 7.740 14.965 7.980 ;
      RECT 19.715 7.740 23.515 7.980 ;
      RECT 28.265 7.740 32.065 7.980 ;
      RECT 36.815 7.740 38.765 7.980 ;
      RECT 43.515 7.740 45.465 7.980 ;
      RECT 50.215 7.740 52.165 7.980 ;
      RECT 56.915 7.740 58.865 7.980 ;
      RECT 63.615 7.740 65.565 7.980 ;
      RECT 70.315 7.740 72.265 7.980 ;
      RECT 77.015 7.740 81.440 7.980 ;
      RECT 3.240 8.215 3.940 9.770 ;
      RECT 5.090 8.215 5.790 9.770 ;
      RECT 11.790 8.215 12.490 9.770 ;
      RECT 13.640 8.215 14.340 9.770 ;
      RECT 20.340 8.215 21.040 9.770 ;
      RECT 22.190 8.215 22.890 9.770 ;
      RECT 28.890 8.215 29.590 9.770 ;
      RECT 30.740 8.215 31.440 9.770 ;
      RECT 37.440 8.215 38.140 9.770 ;
      RECT 44.140 8.215 44.840 9.770 ;
      RECT 50.840 8.215 51.540 9.770 ;
      RECT 57.540 8.215 58.240 9.770 ;
      RECT 64.240 8.215 64.940 9.770 ;
      RECT 70.940 8.215 71.640 9.770 ;
      RECT 77.640 8.215 78.340 9.770 ;
      RECT 82.610 9.900 83.070 10.160 ;
      RECT 36.865 10.010 38.715 10.250 ;
      RECT 43.565 10.010 45.415 10.250 ;
      RECT 50.265 10.010 52.115 10.250 ;
      RECT 56.965 10.010 58.815 10.250 ;
      RECT 63.665 10.010 65.515 10.250 ;
      RECT 70.365 10.010 72.215 10.250 ;
      RECT 77.065 10.010 78.915 10.250 ;
      RECT 2.665 10.020 6.365 10.460 ;
      RECT 11.215 10.020 14.915 10.460 ;
      RECT 19.765 10.020 23.465 10.460 ;
      RECT 28.315 10.020 32.015 10.460 ;
      RECT 82.640 10.160 83.040 12.940 ;
      RECT 37.390 10.250 38.190 13.000 ;
      RECT 44.090 10.250 44.890 13.000 ;
      RECT 50.790 10.250 51.590 13.800 ;
      RECT 57.490 10.250 58.290 13.000 ;
      RECT 63.865 10.250 64.665 15.600 ;
      RECT 71.215 10.250 72.015 15.600 ;
      RECT 77.915 10.250 78.715 18.300 ;
      RECT 5.365 10.460 6.165 18.300 ;
      RECT 11.415 10.460 12.215 15.600 ;
      RECT 21.215 10.460 22.015 14.500 ;
      RECT 31.015 10.460 31.815 14.500 ;
      RECT 81.440 11.350 82.640 11.750 ;
      RECT 82.360 12.940 83.320 13.240 ;
      RECT 37.390 13.000 41.040 13.800 ;
      RECT 41.520 13.000 46.590 13.800 ;
      RECT 51.590 13.000 54.480 13.800 ;
      RECT 54.960 13.000 58.290 13.800 ;
      RECT 40.740 13.800 41.540 16.450 ;
      RECT 54.140 13.800 54.940 16.450 ;
      RECT 21.265 14.500 21.965 14.850 ;
      RECT 31.065 14.500 31.765 14.850 ;
      RECT 11.465 15.600 12.165 15.950 ;
      RECT 63.915 15.600 64.615 15.950 ;
      RECT 71.265 15.600 71.965 15.950 ;
      RECT 39.660 16.450 42.620 16.750 ;
      RECT 53.060 16.450 56.020 16.750 ;
      RECT 82.640 17.750 83.040 18.150 ;
      RECT 82.360 17.800 82.640 18.100 ;
      RECT 83.040 17.800 83.320 18.100 ;
      RECT 39.970 17.880 42.310 17.930 ;
      RECT 53.370 17.880 55.710 17.930 ;
      RECT 39.660 17.930 42.620 18.230 ;
      RECT 53.060 17.930 56.020 18.230 ;
      RECT 39.970 18.230 42.310 18.280 ;
      RECT 53.370 18.230 55.710 18.280 ;
      RECT 5.415 18.300 6.115 18.650 ;
      RECT 77.965 18.300 78.665 18.650 ;
    LAYER Metal2 ;
      RECT 82.640 1.200 83.040 1.670 ;
      RECT 70.840 2.050 71.240 2.450 ;
      RECT 21.865 2.350 23.265 2.400 ;
      RECT 21.805 2.400 23.325 3.100 ;
      RECT 64.120 2.800 64.520 3.200 ;
      RECT 21.865 3.100 23.265 8.215 ;
      RECT 11.320 3.200 11.720 3.600 ;
      RECT 19.960 3.200 20.360 3.600 ;
      RECT 28.600 3.200 29.000 3.600 ;
      RECT 37.240 3.200 37.640 3.600 ;
      RECT 57.400 3.200 57.800 3.600 ;
      RECT 45.990 3.970 51.390 4.370 ;
      RECT 3.160 4.000 3.560 4.400 ;
      RECT 81.440 4.000 81.840 4.400 ;
      RECT 44.290 4.770 53.090 5.170 ;
      RECT 2.665 8.215 6.365 9.770 ;
      RECT 11.215 8.215 14.915 9.770 ;
      RECT 19.765 8.215 23.465 9.770 ;
      RECT 28.315 8.215 32.015 9.770 ;
      RECT 36.865 8.215 38.715 9.770 ;
      RECT 43.565 8.215 45.415 9.770 ;
      RECT 50.265 8.215 52.115 9.770 ;
      RECT 56.965 8.215 58.815 9.770 ;
      RECT 63.665 8.215 65.515 9.770 ;
      RECT 70.365 8.215 72.215 9.770 ;
      RECT 77.065 8.215 78.915 9.770 ;
      RECT 45.990 13.200 46.390 13.600 ;
      RECT 52.690 13.200 53.090 13.600 ;
      RECT 13.915 14.100 29.315 14.900 ;
      RECT 31.015 14.100 58.290 14.900 ;
      RECT 64.190 14.100 71.690 14.900 ;
      RECT 4.115 15.200 12.215 16.000 ;
      RECT 44.090 15.200 64.665 16.000 ;
      RECT 71.215 15.200 78.390 16.000 ;
    LAYER Metal3 ;
      RECT 70.840 2.050 71.240 2.450 ;
      RECT 64.120 2.800 64.520 3.200 ;
      RECT 72.240 3.700 72.720 5.100 ;
      RECT 45.990 3.970 46.390 13.600 ;
      RECT 3.160 4.000 3.560 4.400 ;
      RECT 81.440 4.000 81.840 4.400 ;
      RECT 71.090 4.700 72.240 5.100 ;
      RECT 52.690 4.770 53.090 13.600 ;
      RECT 71.090 5.100 71.490 8.445 ;
      RECT 4.165 8.445 4.865 9.000 ;
      RECT 13.965 8.445 14.665 9.000 ;
      RECT 28.565 8.445 29.265 9.000 ;
      RECT 37.440 8.445 38.140 9.000 ;
      RECT 44.140 8.445 44.840 9.000 ;
      RECT 50.840 8.445 51.540 9.000 ;
      RECT 57.540 8.445 58.240 9.000 ;
      RECT 64.240 8.445 64.940 9.000 ;
      RECT 70.940 8.445 71.640 14.850 ;
      RECT 77.640 8.445 78.340 9.000 ;
      RECT 4.115 9.000 4.915 15.600 ;
      RECT 13.915 9.000 14.715 14.500 ;
      RECT 28.515 9.000 29.315 14.500 ;
      RECT 37.390 9.000 38.190 14.500 ;
      RECT 44.090 9.000 44.890 15.600 ;
      RECT 50.790 9.000 51.590 15.600 ;
      RECT 57.490 9.000 58.290 14.500 ;
      RECT 64.190 9.000 64.990 14.500 ;
      RECT 70.890 9.000 70.940 14.500 ;
      RECT 71.640 9.000 71.690 14.500 ;
      RECT 77.590 9.000 78.390 15.600 ;
      RECT 13.965 14.500 14.665 14.850 ;
      RECT 28.565 14.500 29.265 14.850 ;
      RECT 37.440 14.500 38.140 14.850 ;
      RECT 57.540 14.500 58.240 14.850 ;
      RECT 64.240 14.500 64.940 14.850 ;
      RECT 4.165 15.600 4.865 15.950 ;
      RECT 44.140 15.600 44.840 15.950 ;
      RECT 50.840 15.600 51.540 15.950 ;
      RECT 77.640 15.600 78.340 15.950 ;
    LAYER Metal4 ;
      RECT 28.600 2.050 71.240 2.450 ;
      RECT 11.320 2.800 64.520 3.200 ;
      RECT 3.160 4.000 81.840 4.400 ;
  END
END ph_ecl_latch_hlo

END LIBRARY
