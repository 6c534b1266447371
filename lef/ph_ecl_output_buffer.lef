VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_output_buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_output_buffer 0 0 ;
  SIZE 13.920 BY 18.900 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.360 6.200 9.840 7.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.080 6.200 4.560 7.600 ;
    END
  END A_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.700 13.920 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 13.920 1.200 ;
    END
  END VEE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.360 6.200 10.760 7.600 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.160 6.200 3.560 7.600 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 0.740 0.180 1.240 0.780 ;
      RECT 6.640 0.180 7.140 0.780 ;
      RECT 12.660 0.180 13.160 0.780 ;
      RECT 3.010 0.520 3.710 0.920 ;
      RECT 10.210 0.520 10.910 0.920 ;
      RECT 2.880 0.570 3.010 0.870 ;
      RECT 3.710 0.570 3.840 0.870 ;
      RECT 10.080 0.570 10.210 0.870 ;
      RECT 10.910 0.570 11.040 0.870 ;
      RECT 3.010 5.160 3.710 5.560 ;
      RECT 10.210 5.160 10.910 5.560 ;
      RECT 2.880 5.210 3.010 5.510 ;
      RECT 3.710 5.210 3.840 5.510 ;
      RECT 10.080 5.210 10.210 5.510 ;
      RECT 10.910 5.210 11.040 5.510 ;
      RECT 4.120 7.200 4.520 8.340 ;
      RECT 9.400 7.200 9.800 8.340 ;
      RECT 2.615 8.340 4.565 8.580 ;
      RECT 9.315 8.340 11.265 8.580 ;
      RECT 3.240 8.815 3.940 10.370 ;
      RECT 9.940 8.815 10.640 10.370 ;
      RECT 2.665 10.610 4.515 10.850 ;
      RECT 9.365 10.610 11.215 10.850 ;
      RECT 3.190 10.850 3.990 18.300 ;
      RECT 9.890 10.850 10.690 18.300 ;
      RECT 3.240 18.300 3.940 18.650 ;
      RECT 9.940 18.300 10.640 18.650 ;
    LAYER Metal2 ;
      RECT 3.010 5.160 3.710 5.560 ;
      RECT 10.210 5.160 10.910 5.560 ;
      RECT 3.060 5.560 3.660 6.200 ;
      RECT 10.260 5.560 10.860 6.200 ;
      RECT 3.060 6.200 3.160 7.600 ;
      RECT 3.560 6.200 3.660 10.370 ;
      RECT 10.260 6.200 10.360 7.600 ;
      RECT 10.760 6.200 10.860 8.815 ;
      RECT 4.120 7.200 4.520 7.600 ;
      RECT 9.400 7.200 9.800 7.600 ;
      RECT 3.060 7.600 3.560 10.370 ;
      RECT 10.260 7.600 10.760 8.815 ;
      RECT 2.665 8.815 3.060 10.370 ;
      RECT 3.660 8.815 4.515 10.370 ;
      RECT 9.365 8.815 11.215 10.370 ;
  END
END ph_ecl_output_buffer

END LIBRARY
