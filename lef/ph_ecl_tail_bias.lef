VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_tail_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_tail_bias 0 0 ;
  SIZE 60.480 BY 18.900 ;
  SYMMETRY X ;
  PIN VBR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.240 12.800 36.720 13.600 ;
    END
  END VBR
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 56.400 12.250 56.880 13.050 ;
    END
  END VCAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.700 60.480 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 60.480 1.200 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 10.145 0.170 11.255 0.870 ;
      RECT 42.785 0.170 43.895 0.870 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 38.140 0.180 38.640 0.780 ;
      RECT 58.820 0.180 59.320 0.780 ;
      RECT 31.110 1.525 31.810 2.635 ;
      RECT 12.150 1.600 12.450 1.880 ;
      RECT 24.050 1.600 25.320 4.420 ;
      RECT 12.100 1.880 12.500 2.280 ;
      RECT 12.150 2.280 12.450 2.560 ;
      RECT 10.145 2.950 11.255 4.060 ;
      RECT 26.470 3.340 34.915 4.540 ;
      RECT 12.150 3.460 12.450 3.940 ;
      RECT 12.100 3.940 12.500 9.740 ;
      RECT 33.715 4.540 34.915 12.800 ;
      RECT 42.785 5.500 43.895 6.610 ;
      RECT 24.800 5.800 25.200 12.460 ;
      RECT 2.615 9.740 24.215 9.980 ;
      RECT 25.200 9.740 30.915 9.980 ;
      RECT 35.665 9.740 44.315 9.980 ;
      RECT 49.065 9.740 51.715 9.980 ;
      RECT 55.765 9.740 58.415 9.980 ;
      RECT 4.865 9.980 5.265 12.010 ;
      RECT 37.915 9.980 38.315 12.010 ;
      RECT 51.315 9.980 51.715 12.010 ;
      RECT 58.015 9.980 58.415 12.010 ;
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
      RECT 36.290 10.215 36.990 11.770 ;
      RECT 42.990 10.215 43.690 11.770 ;
      RECT 49.690 10.215 50.390 11.770 ;
      RECT 56.390 10.215 57.090 11.770 ;
      RECT 31.215 10.650 31.615 12.010 ;
      RECT 44.615 10.650 45.015 12.010 ;
      RECT 2.665 12.010 5.265 12.250 ;
      RECT 29.015 12.010 31.615 12.250 ;
      RECT 35.715 12.010 36.720 12.250 ;
      RECT 36.720 12.010 36.880 13.600 ;
      RECT 36.880 12.010 38.315 12.250 ;
      RECT 42.415 12.010 45.015 12.250 ;
      RECT 49.115 12.010 51.715 12.250 ;
      RECT 55.815 12.010 58.415 12.250 ;
      RECT 9.365 12.020 24.800 12.460 ;
      RECT 36.080 12.250 36.720 12.800 ;
      RECT 56.240 12.250 56.400 13.050 ;
      RECT 56.880 12.250 57.040 13.050 ;
      RECT 33.715 12.800 36.240 13.600 ;
      RECT 56.240 13.050 57.040 16.450 ;
      RECT 36.080 13.600 36.880 18.180 ;
      RECT 56.160 16.450 57.120 16.750 ;
      RECT 31.280 17.220 31.580 18.350 ;
      RECT 30.470 17.650 31.280 18.350 ;
      RECT 56.085 17.820 57.195 18.520 ;
    LAYER Metal2 ;
      RECT 2.890 1.200 4.290 10.215 ;
      RECT 29.240 1.200 30.640 10.215 ;
      RECT 31.110 1.200 31.810 2.635 ;
      RECT 12.100 1.880 12.500 6.200 ;
      RECT 10.145 2.950 11.255 4.060 ;
      RECT 10.300 4.060 11.100 10.215 ;
      RECT 42.785 5.500 43.895 6.610 ;
      RECT 12.500 5.800 25.200 6.200 ;
      RECT 42.940 6.610 43.740 10.215 ;
      RECT 2.665 10.215 4.515 11.770 ;
      RECT 9.365 10.215 24.165 11.770 ;
      RECT 29.015 10.215 30.865 11.770 ;
      RECT 35.715 10.215 37.565 11.770 ;
      RECT 42.415 10.215 44.265 11.770 ;
      RECT 49.115 10.215 50.965 11.770 ;
      RECT 55.815 10.215 57.665 11.770 ;
      RECT 31.415 10.600 35.715 11.400 ;
      RECT 44.815 10.600 49.115 11.400 ;
      RECT 51.515 10.600 55.815 11.400 ;
      RECT 31.215 10.650 31.415 11.350 ;
      RECT 44.615 10.650 44.815 11.350 ;
      RECT 51.315 10.650 51.515 11.350 ;
      RECT 30.470 17.650 31.580 17.700 ;
  END
END ph_ecl_tail_bias

END LIBRARY
