VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_tail_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_tail_bias 0 0 ;
  SIZE 64.320 BY 18.900 ;
  SYMMETRY X Y ;
  PIN VBR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 39.120 12.800 39.600 13.600 ;
    END
  END VBR
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 60.240 12.250 60.720 13.050 ;
    END
  END VCAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.700 64.320 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 64.320 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 10.145 0.170 11.255 0.870 ;
      RECT 46.485 0.170 47.595 0.870 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 38.140 0.180 38.640 0.780 ;
      RECT 62.660 0.180 63.160 0.780 ;
      RECT 41.770 1.525 42.470 2.635 ;
      RECT 19.390 1.600 19.690 1.880 ;
      RECT 24.050 1.600 25.320 4.420 ;
      RECT 19.340 1.880 19.740 2.280 ;
      RECT 19.390 2.280 19.690 2.560 ;
      RECT 30.360 3.340 36.765 4.540 ;
      RECT 16.180 3.460 16.480 3.940 ;
      RECT 10.145 3.880 11.255 4.990 ;
      RECT 16.130 3.940 16.530 9.740 ;
      RECT 35.565 4.540 36.765 12.800 ;
      RECT 46.485 5.500 47.595 6.610 ;
      RECT 24.800 5.800 25.200 12.460 ;
      RECT 2.615 9.740 24.215 9.980 ;
      RECT 25.200 9.740 32.765 9.980 ;
      RECT 37.515 9.740 48.015 9.980 ;
      RECT 52.765 9.740 55.415 9.980 ;
      RECT 59.465 9.740 62.115 9.980 ;
      RECT 4.865 9.980 5.265 12.010 ;
      RECT 41.615 9.980 42.015 12.020 ;
      RECT 55.015 9.980 55.415 12.010 ;
      RECT 61.715 9.980 62.115 12.010 ;
      RECT 3.240 10.215 3.940 11.770 ;
      RECT 9.940 10.215 10.640 11.770 ;
      RECT 11.790 10.215 12.490 11.770 ;
      RECT 13.640 10.215 14.340 11.770 ;
      RECT 15.490 10.215 16.190 11.770 ;
      RECT 17.340 10.215 18.040 11.770 ;
      RECT 19.190 10.215 19.890 11.770 ;
      RECT 21.040 10.215 21.740 11.770 ;
      RECT 22.890 10.215 23.590 11.770 ;
      RECT 29.590 10.215 30.290 11.770 ;
      RECT 31.440 10.215 32.140 11.770 ;
      RECT 38.140 10.215 38.840 11.770 ;
      RECT 39.990 10.215 40.690 11.770 ;
      RECT 46.690 10.215 47.390 11.770 ;
      RECT 53.390 10.215 54.090 11.770 ;
      RECT 60.090 10.215 60.790 11.770 ;
      RECT 33.065 10.650 33.465 12.460 ;
      RECT 48.315 10.650 48.715 12.010 ;
      RECT 2.665 12.010 5.265 12.250 ;
      RECT 46.115 12.010 48.715 12.250 ;
      RECT 52.815 12.010 55.415 12.250 ;
      RECT 59.515 12.010 62.115 12.250 ;
      RECT 9.365 12.020 24.800 12.460 ;
      RECT 29.015 12.020 33.065 12.460 ;
      RECT 37.565 12.020 38.960 12.460 ;
      RECT 38.960 12.020 39.600 12.800 ;
      RECT 39.600 12.020 39.760 13.600 ;
      RECT 39.760 12.020 42.015 12.460 ;
      RECT 60.080 12.250 60.240 13.050 ;
      RECT 60.720 12.250 60.880 16.450 ;
      RECT 35.565 12.800 39.120 13.600 ;
      RECT 60.080 13.050 60.720 16.450 ;
      RECT 38.960 13.600 39.760 18.180 ;
      RECT 60.000 16.450 60.720 16.750 ;
      RECT 60.720 16.450 60.960 16.750 ;
      RECT 35.290 17.220 35.590 18.350 ;
      RECT 34.480 17.650 35.290 18.350 ;
      RECT 59.925 17.820 61.035 18.520 ;
    LAYER Metal2 ;
      RECT 2.890 1.200 4.290 10.215 ;
      RECT 30.165 1.200 31.565 10.215 ;
      RECT 41.770 1.200 42.470 2.635 ;
      RECT 19.340 1.880 19.740 6.200 ;
      RECT 10.145 3.880 11.255 4.990 ;
      RECT 10.300 4.990 11.100 10.215 ;
      RECT 46.485 5.500 47.595 6.610 ;
      RECT 19.740 5.800 25.200 6.200 ;
      RECT 46.640 6.610 47.440 10.215 ;
      RECT 2.665 10.215 4.515 11.770 ;
      RECT 9.365 10.215 24.165 11.770 ;
      RECT 29.015 10.215 32.715 11.770 ;
      RECT 37.565 10.215 41.265 11.770 ;
      RECT 46.115 10.215 47.965 11.770 ;
      RECT 52.815 10.215 54.665 11.770 ;
      RECT 59.515 10.215 61.365 11.770 ;
      RECT 33.265 10.600 37.565 11.400 ;
      RECT 48.515 10.600 52.815 11.400 ;
      RECT 55.215 10.600 59.515 11.400 ;
      RECT 33.065 10.650 33.265 11.350 ;
      RECT 48.315 10.650 48.515 11.350 ;
      RECT 55.015 10.650 55.215 11.350 ;
      RECT 34.480 17.650 35.590 17.700 ;
  END
END ph_ecl_tail_bias

END LIBRARY
