VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_latch_static
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_latch_static 0 0 ;
  SIZE 53.280 BY 18.900 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.520 2.000 30.000 3.700 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.800 2.000 47.280 3.700 ;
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
        RECT 38.160 2.000 38.640 3.700 ;
    END
  END VBR
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.700 53.280 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 53.280 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 51.620 0.180 52.120 0.780 ;
      RECT 40.055 0.520 41.575 0.570 ;
      RECT 39.835 0.570 41.795 0.870 ;
      RECT 40.055 0.870 41.575 0.920 ;
      RECT 39.835 2.400 41.795 3.150 ;
      RECT 3.160 3.200 3.560 7.740 ;
      RECT 22.840 3.200 23.240 7.740 ;
      RECT 29.560 3.200 29.960 7.740 ;
      RECT 38.200 3.200 38.600 7.740 ;
      RECT 46.840 3.200 47.240 7.740 ;
      RECT 16.790 3.970 17.190 7.740 ;
      RECT 10.090 4.770 10.490 7.740 ;
      RECT 2.615 7.740 4.565 7.980 ;
      RECT 9.315 7.740 11.265 7.980 ;
      RECT 16.015 7.740 17.965 7.980 ;
      RECT 22.715 7.740 24.665 7.980 ;
      RECT 29.415 7.740 33.215 7.980 ;
      RECT 37.965 7.740 41.765 7.980 ;
      RECT 46.515 7.740 50.315 7.980 ;
      RECT 3.240 8.215 3.940 9.770 ;
      RECT 9.940 8.215 10.640 9.770 ;
      RECT 16.640 8.215 17.340 9.770 ;
      RECT 23.340 8.215 24.040 9.770 ;
      RECT 30.040 8.215 30.740 9.770 ;
      RECT 31.890 8.215 32.590 9.770 ;
      RECT 38.590 8.215 39.290 9.770 ;
      RECT 40.440 8.215 41.140 9.770 ;
      RECT 47.140 8.215 47.840 9.770 ;
      RECT 48.990 8.215 49.690 9.770 ;
      RECT 2.665 10.010 4.515 10.250 ;
      RECT 9.365 10.010 11.215 10.250 ;
      RECT 16.065 10.010 17.915 10.250 ;
      RECT 22.765 10.010 24.615 10.250 ;
      RECT 29.465 10.020 33.165 10.460 ;
      RECT 38.015 10.020 41.715 10.460 ;
      RECT 46.565 10.020 50.265 10.460 ;
      RECT 3.190 10.250 3.990 13.000 ;
      RECT 9.890 10.250 10.690 13.000 ;
      RECT 16.590 10.250 17.390 13.000 ;
      RECT 23.290 10.250 24.090 13.800 ;
      RECT 29.665 10.460 30.465 14.500 ;
      RECT 39.465 10.460 40.265 14.500 ;
      RECT 46.765 10.460 47.565 15.600 ;
      RECT 3.190 13.000 6.480 13.800 ;
      RECT 6.960 13.000 12.390 13.800 ;
      RECT 16.590 13.000 19.920 13.800 ;
      RECT 20.400 13.000 23.290 13.800 ;
      RECT 6.540 13.800 7.340 16.450 ;
      RECT 19.940 13.800 20.740 16.450 ;
      RECT 29.715 14.500 30.415 14.850 ;
      RECT 39.515 14.500 40.215 14.850 ;
      RECT 46.815 15.600 47.515 15.950 ;
      RECT 5.460 16.450 8.420 16.750 ;
      RECT 18.860 16.450 21.820 16.750 ;
      RECT 5.770 17.850 8.110 17.900 ;
      RECT 19.170 17.850 21.510 17.900 ;
      RECT 5.460 17.900 8.420 18.200 ;
      RECT 18.860 17.900 21.820 18.200 ;
      RECT 5.770 18.200 8.110 18.250 ;
      RECT 19.170 18.200 21.510 18.250 ;
    LAYER Metal2 ;
      RECT 40.115 2.350 41.515 2.400 ;
      RECT 40.055 2.400 41.575 3.100 ;
      RECT 40.115 3.100 41.515 8.215 ;
      RECT 3.160 3.200 3.560 3.600 ;
      RECT 22.840 3.200 23.240 3.600 ;
      RECT 29.560 3.200 29.960 3.600 ;
      RECT 38.200 3.200 38.600 3.600 ;
      RECT 46.840 3.200 47.240 3.600 ;
      RECT 11.790 3.970 17.190 4.370 ;
      RECT 10.090 4.770 18.890 5.170 ;
      RECT 2.665 8.215 4.515 9.770 ;
      RECT 9.365 8.215 11.215 9.770 ;
      RECT 16.065 8.215 17.915 9.770 ;
      RECT 22.765 8.215 24.615 9.770 ;
      RECT 29.465 8.215 33.165 9.770 ;
      RECT 38.015 8.215 41.715 9.770 ;
      RECT 46.565 8.215 50.265 9.770 ;
      RECT 11.790 13.200 12.190 13.600 ;
      RECT 18.490 13.200 18.890 13.600 ;
      RECT 3.190 14.100 30.465 14.900 ;
      RECT 32.165 14.100 50.065 14.900 ;
      RECT 9.890 15.200 47.565 16.000 ;
    LAYER Metal3 ;
      RECT 11.790 3.970 12.190 13.600 ;
      RECT 18.490 4.770 18.890 13.600 ;
      RECT 3.240 8.445 3.940 9.000 ;
      RECT 9.940 8.445 10.640 9.000 ;
      RECT 16.640 8.445 17.340 9.000 ;
      RECT 23.340 8.445 24.040 9.000 ;
      RECT 32.215 8.445 32.915 9.000 ;
      RECT 49.315 8.445 50.015 9.000 ;
      RECT 3.190 9.000 3.990 14.500 ;
      RECT 9.890 9.000 10.690 15.600 ;
      RECT 16.590 9.000 17.390 15.600 ;
      RECT 23.290 9.000 24.090 14.500 ;
      RECT 32.165 9.000 32.965 14.500 ;
      RECT 49.265 9.000 50.065 14.500 ;
      RECT 3.240 14.500 3.940 14.850 ;
      RECT 23.340 14.500 24.040 14.850 ;
      RECT 32.215 14.500 32.915 14.850 ;
      RECT 49.315 14.500 50.015 14.850 ;
      RECT 9.940 15.600 10.640 15.950 ;
      RECT 16.640 15.600 17.340 15.950 ;
  END
END ph_ecl_latch_static

END LIBRARY
