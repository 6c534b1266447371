VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_latch_hlo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_latch_hlo 0 0 ;
  SIZE 81.600 BY 18.900 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 43.920 7.740 44.400 7.980 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 57.360 7.740 57.840 7.980 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.120 2.000 3.600 3.700 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.800 2.000 23.280 3.700 ;
    END
  END D_N
  PIN IL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.000 14.000 54.480 15.000 ;
    END
  END IL
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.920 13.000 20.400 13.800 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.480 13.000 6.960 13.800 ;
    END
  END Q_N
  PIN VBR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.520 2.000 30.000 3.700 ;
    END
  END VBR
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.700 81.600 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 81.600 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 19.140 0.180 19.640 0.780 ;
      RECT 40.140 0.180 40.640 0.780 ;
      RECT 55.140 0.180 55.640 0.780 ;
      RECT 69.140 0.180 69.640 0.780 ;
      RECT 79.480 0.180 79.980 0.780 ;
      RECT 31.505 0.520 33.025 0.570 ;
      RECT 31.285 0.570 33.245 0.870 ;
      RECT 31.505 0.870 33.025 0.920 ;
      RECT 64.100 2.020 64.360 2.480 ;
      RECT 72.660 2.020 72.920 2.250 ;
      RECT 64.030 2.050 64.100 2.450 ;
      RECT 64.360 2.050 64.430 2.450 ;
      RECT 72.640 2.250 72.940 7.740 ;
      RECT 31.285 2.400 33.245 3.150 ;
      RECT 3.160 3.200 3.560 7.740 ;
      RECT 22.840 3.200 23.240 7.740 ;
      RECT 29.560 3.200 29.960 7.740 ;
      RECT 16.790 3.970 17.190 7.740 ;
      RECT 10.090 4.770 10.490 7.740 ;
      RECT 2.615 7.740 4.565 7.980 ;
      RECT 9.315 7.740 11.265 7.980 ;
      RECT 16.015 7.740 17.965 7.980 ;
      RECT 22.715 7.740 24.665 7.980 ;
      RECT 29.415 7.740 33.215 7.980 ;
      RECT 37.965 7.740 43.920 7.980 ;
      RECT 44.400 7.740 48.465 7.980 ;
      RECT 53.215 7.740 57.360 7.980 ;
      RECT 57.840 7.740 63.715 7.980 ;
      RECT 68.465 7.740 78.965 7.980 ;
      RECT 72.640 7.980 72.940 14.280 ;
      RECT 3.240 8.215 3.940 9.770 ;
      RECT 9.940 8.215 10.640 9.770 ;
      RECT 16.640 8.215 17.340 9.770 ;
      RECT 23.340 8.215 24.040 9.770 ;
      RECT 30.040 8.215 30.740 9.770 ;
      RECT 31.890 8.215 32.590 9.770 ;
      RECT 38.590 8.215 39.290 9.770 ;
      RECT 40.440 8.215 41.140 9.770 ;
      RECT 47.140 8.215 47.840 9.770 ;
      RECT 53.840 8.215 54.540 9.770 ;
      RECT 60.540 8.215 61.240 9.770 ;
      RECT 62.390 8.215 63.090 9.770 ;
      RECT 69.090 8.215 69.790 9.770 ;
      RECT 75.790 8.215 76.490 9.770 ;
      RECT 77.640 8.215 78.340 9.770 ;
      RECT 2.665 10.010 4.515 10.250 ;
      RECT 9.365 10.010 11.215 10.250 ;
      RECT 16.065 10.010 17.915 10.250 ;
      RECT 22.765 10.010 24.615 10.250 ;
      RECT 46.565 10.010 48.415 10.250 ;
      RECT 53.265 10.010 55.115 10.250 ;
      RECT 68.515 10.010 70.365 10.250 ;
      RECT 29.465 10.020 33.165 10.460 ;
      RECT 38.015 10.020 41.715 10.460 ;
      RECT 59.965 10.020 63.665 10.460 ;
      RECT 75.215 10.020 78.915 10.460 ;
      RECT 3.190 10.250 3.990 13.000 ;
      RECT 9.890 10.250 10.690 13.000 ;
      RECT 16.590 10.250 17.390 13.000 ;
      RECT 23.290 10.250 24.090 13.800 ;
      RECT 46.765 10.250 47.565 14.500 ;
      RECT 53.465 10.250 54.265 15.900 ;
      RECT 69.365 10.250 70.165 18.300 ;
      RECT 30.915 10.460 31.715 13.200 ;
      RECT 38.215 10.460 39.015 14.500 ;
      RECT 60.165 10.460 60.965 15.900 ;
      RECT 77.915 10.460 78.715 18.300 ;
      RECT 3.190 13.000 6.480 13.800 ;
      RECT 6.960 13.000 12.390 13.800 ;
      RECT 16.590 13.000 19.920 13.800 ;
      RECT 20.400 13.000 23.290 13.800 ;
      RECT 30.965 13.200 31.665 13.550 ;
      RECT 77.500 13.320 77.915 14.280 ;
      RECT 6.540 13.800 7.340 16.450 ;
      RECT 19.940 13.800 20.740 16.450 ;
      RECT 38.265 14.500 38.965 14.850 ;
      RECT 46.815 14.500 47.515 14.850 ;
      RECT 53.515 15.900 54.215 16.250 ;
      RECT 60.215 15.900 60.915 16.250 ;
      RECT 5.460 16.450 8.420 16.750 ;
      RECT 18.860 16.450 21.820 16.750 ;
      RECT 5.770 17.880 8.110 17.930 ;
      RECT 19.170 17.880 21.510 17.930 ;
      RECT 5.460 17.930 8.420 18.230 ;
      RECT 18.860 17.930 21.820 18.230 ;
      RECT 5.770 18.230 8.110 18.280 ;
      RECT 19.170 18.230 21.510 18.280 ;
      RECT 69.415 18.300 70.115 18.650 ;
      RECT 77.965 18.300 78.665 18.650 ;
    LAYER Metal2 ;
      RECT 64.030 1.200 64.430 2.450 ;
      RECT 31.565 2.350 32.965 2.400 ;
      RECT 31.505 2.400 33.025 3.100 ;
      RECT 31.565 3.100 32.965 8.215 ;
      RECT 3.160 3.200 3.560 3.600 ;
      RECT 22.840 3.200 23.240 3.600 ;
      RECT 29.560 3.200 29.960 3.600 ;
      RECT 11.790 3.970 17.190 4.370 ;
      RECT 10.090 4.770 18.890 5.170 ;
      RECT 2.665 8.215 4.515 9.770 ;
      RECT 9.365 8.215 11.215 9.770 ;
      RECT 16.065 8.215 17.915 9.770 ;
      RECT 22.765 8.215 24.615 9.770 ;
      RECT 29.465 8.215 33.165 9.770 ;
      RECT 38.015 8.215 41.715 9.770 ;
      RECT 46.565 8.215 48.415 8.600 ;
      RECT 53.265 8.215 55.115 9.770 ;
      RECT 59.965 8.215 63.665 9.770 ;
      RECT 68.515 8.215 70.365 9.770 ;
      RECT 75.215 8.215 78.915 9.770 ;
      RECT 46.565 8.600 53.265 9.400 ;
      RECT 46.565 9.400 48.415 9.770 ;
      RECT 30.915 12.800 63.465 13.600 ;
      RECT 11.790 13.200 12.190 13.600 ;
      RECT 18.490 13.200 18.890 13.600 ;
      RECT 3.190 14.100 39.015 14.900 ;
      RECT 46.765 14.100 69.840 14.900 ;
      RECT 9.890 15.500 54.265 16.300 ;
      RECT 60.165 15.500 77.465 16.300 ;
    LAYER Metal3 ;
      RECT 11.790 3.970 12.190 13.600 ;
      RECT 18.490 4.770 18.890 13.600 ;
      RECT 3.240 8.445 3.940 9.000 ;
      RECT 9.940 8.445 10.640 9.000 ;
      RECT 16.640 8.445 17.340 9.000 ;
      RECT 23.340 8.445 24.040 9.000 ;
      RECT 40.765 8.445 41.465 9.000 ;
      RECT 53.840 8.445 54.540 9.000 ;
      RECT 62.715 8.445 63.415 9.000 ;
      RECT 69.090 8.445 69.790 9.000 ;
      RECT 76.715 8.445 77.415 9.000 ;
      RECT 3.190 9.000 3.990 14.500 ;
      RECT 9.890 9.000 10.690 15.900 ;
      RECT 16.590 9.000 17.390 15.900 ;
      RECT 23.290 9.000 24.090 14.500 ;
      RECT 40.715 9.000 41.515 13.200 ;
      RECT 53.790 9.000 54.590 14.000 ;
      RECT 62.665 9.000 63.465 13.200 ;
      RECT 69.040 9.000 69.840 14.500 ;
      RECT 76.665 9.000 77.465 15.900 ;
      RECT 40.765 13.200 41.465 13.550 ;
      RECT 62.715 13.200 63.415 13.550 ;
      RECT 3.240 14.500 3.940 14.850 ;
      RECT 23.340 14.500 24.040 14.850 ;
      RECT 69.090 14.500 69.790 14.850 ;
      RECT 9.940 15.900 10.640 16.250 ;
      RECT 16.640 15.900 17.340 16.250 ;
      RECT 76.715 15.900 77.415 16.250 ;
  END
END ph_ecl_latch_hlo

END LIBRARY
