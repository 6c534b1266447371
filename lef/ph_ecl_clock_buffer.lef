VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_ecl_clock_buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_ecl_clock_buffer 0 0 ;
  SIZE 81.600 BY 18.900 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.840 1.450 34.320 2.650 ;
    END
  END A
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.040 10.300 65.520 11.100 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.400 10.300 56.880 11.100 ;
    END
  END CLK_N
  PIN VBR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.160 1.450 62.640 2.100 ;
    END
  END VBR
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.720 17.000 61.200 17.400 ;
    END
  END VCAS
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
  PIN VREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.480 1.450 6.960 2.650 ;
    END
  END VREF
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 40.140 0.180 40.640 0.780 ;
      RECT 60.140 0.180 60.640 0.780 ;
      RECT 79.940 0.180 80.440 0.780 ;
      RECT 21.400 1.500 21.800 3.340 ;
      RECT 62.200 1.500 62.600 3.340 ;
      RECT 6.520 2.150 6.920 3.340 ;
      RECT 33.880 2.150 34.280 3.340 ;
      RECT 53.615 2.150 54.015 3.340 ;
      RECT 67.815 2.150 68.215 3.340 ;
      RECT 6.315 3.340 13.815 3.580 ;
      RECT 18.565 3.340 22.365 3.580 ;
      RECT 27.115 3.340 34.615 3.580 ;
      RECT 43.065 3.340 54.265 3.580 ;
      RECT 59.015 3.340 62.815 3.580 ;
      RECT 67.565 3.340 78.765 3.580 ;
      RECT 6.940 3.815 7.640 5.370 ;
      RECT 8.790 3.815 9.490 5.370 ;
      RECT 10.640 3.815 11.340 5.370 ;
      RECT 12.490 3.815 13.190 5.370 ;
      RECT 19.190 3.815 19.890 5.370 ;
      RECT 21.040 3.815 21.740 5.370 ;
      RECT 27.740 3.815 28.440 5.370 ;
      RECT 29.590 3.815 30.290 5.370 ;
      RECT 31.440 3.815 32.140 5.370 ;
      RECT 33.290 3.815 33.990 5.370 ;
      RECT 43.690 3.815 44.390 5.370 ;
      RECT 45.540 3.815 46.240 5.370 ;
      RECT 47.390 3.815 48.090 5.370 ;
      RECT 49.240 3.815 49.940 5.370 ;
      RECT 51.090 3.815 51.790 5.370 ;
      RECT 52.940 3.815 53.640 5.370 ;
      RECT 59.640 3.815 60.340 5.370 ;
      RECT 61.490 3.815 62.190 5.370 ;
      RECT 68.190 3.815 68.890 5.370 ;
      RECT 70.040 3.815 70.740 5.370 ;
      RECT 71.890 3.815 72.590 5.370 ;
      RECT 73.740 3.815 74.440 5.370 ;
      RECT 75.590 3.815 76.290 5.370 ;
      RECT 77.440 3.815 78.140 5.370 ;
      RECT 6.365 5.620 13.765 6.060 ;
      RECT 18.615 5.620 22.315 6.060 ;
      RECT 27.165 5.620 34.565 6.060 ;
      RECT 43.115 5.620 54.215 6.060 ;
      RECT 59.065 5.620 62.765 6.060 ;
      RECT 67.615 5.620 78.715 6.060 ;
      RECT 19.135 8.950 19.885 10.910 ;
      RECT 21.415 8.950 22.165 10.910 ;
      RECT 59.585 8.950 60.335 10.910 ;
      RECT 61.865 8.950 62.615 10.910 ;
      RECT 11.080 9.450 11.830 10.410 ;
      RECT 16.170 9.450 16.920 10.410 ;
      RECT 24.360 9.450 25.110 10.410 ;
      RECT 29.450 9.450 30.200 10.410 ;
      RECT 51.400 9.450 52.150 10.410 ;
      RECT 56.490 9.450 57.240 10.410 ;
      RECT 64.680 9.450 65.430 10.410 ;
      RECT 69.770 9.450 70.520 10.410 ;
      RECT 7.015 13.560 7.615 15.920 ;
      RECT 7.615 13.560 15.285 13.960 ;
      RECT 25.645 13.560 33.315 13.960 ;
      RECT 33.315 13.560 33.915 15.920 ;
      RECT 47.465 13.560 48.065 15.920 ;
      RECT 48.065 13.560 55.735 13.960 ;
      RECT 66.095 13.560 73.765 13.960 ;
      RECT 73.765 13.560 74.365 15.920 ;
      RECT 1.540 13.640 6.415 13.880 ;
      RECT 15.285 13.640 17.135 13.880 ;
      RECT 23.795 13.640 25.645 13.880 ;
      RECT 34.515 13.640 39.390 13.880 ;
      RECT 41.990 13.640 46.865 13.880 ;
      RECT 55.735 13.640 57.585 13.880 ;
      RECT 64.245 13.640 66.095 13.880 ;
      RECT 74.965 13.640 79.840 13.880 ;
      RECT 1.540 13.880 1.940 17.400 ;
      RECT 38.990 13.880 39.390 17.400 ;
      RECT 41.990 13.880 42.390 17.400 ;
      RECT 79.440 13.880 79.840 17.400 ;
      RECT 3.240 14.115 3.940 15.670 ;
      RECT 5.090 14.115 5.790 15.670 ;
      RECT 15.810 14.115 16.510 15.670 ;
      RECT 24.420 14.115 25.120 15.670 ;
      RECT 35.140 14.115 35.840 15.670 ;
      RECT 36.990 14.115 37.690 15.670 ;
      RECT 43.690 14.115 44.390 15.670 ;
      RECT 45.540 14.115 46.240 15.670 ;
      RECT 56.260 14.115 56.960 15.670 ;
      RECT 64.870 14.115 65.570 15.670 ;
      RECT 75.590 14.115 76.290 15.670 ;
      RECT 77.440 14.115 78.140 15.670 ;
      RECT 15.235 15.910 17.085 16.150 ;
      RECT 23.845 15.910 25.695 16.150 ;
      RECT 55.685 15.910 57.535 16.150 ;
      RECT 64.295 15.910 66.145 16.150 ;
      RECT 2.665 15.920 7.615 16.360 ;
      RECT 7.615 15.920 12.280 16.220 ;
      RECT 28.650 15.920 33.315 16.220 ;
      RECT 33.315 15.920 38.265 16.360 ;
      RECT 43.115 15.920 47.765 16.360 ;
      RECT 47.765 15.920 48.065 16.600 ;
      RECT 73.765 15.920 74.065 16.600 ;
      RECT 74.065 15.920 78.715 16.360 ;
      RECT 15.760 16.150 16.560 18.300 ;
      RECT 24.370 16.150 25.170 18.300 ;
      RECT 56.210 16.150 57.010 18.300 ;
      RECT 64.820 16.150 65.620 18.300 ;
      RECT 48.065 16.300 52.730 16.600 ;
      RECT 69.100 16.300 73.765 16.600 ;
      RECT 9.630 17.700 11.970 17.750 ;
      RECT 28.960 17.700 31.300 17.750 ;
      RECT 50.080 17.700 52.420 17.750 ;
      RECT 69.410 17.700 71.750 17.750 ;
      RECT 9.320 17.750 12.280 18.050 ;
      RECT 28.650 17.750 31.610 18.050 ;
      RECT 49.770 17.750 52.730 18.050 ;
      RECT 69.100 17.750 72.060 18.050 ;
      RECT 9.630 18.050 11.970 18.100 ;
      RECT 28.960 18.050 31.300 18.100 ;
      RECT 50.080 18.050 52.420 18.100 ;
      RECT 69.410 18.050 71.750 18.100 ;
      RECT 15.810 18.300 16.510 18.650 ;
      RECT 24.420 18.300 25.120 18.650 ;
      RECT 56.260 18.300 56.960 18.650 ;
      RECT 64.870 18.300 65.570 18.650 ;
    LAYER Metal2 ;
      RECT 21.400 1.500 62.600 1.900 ;
      RECT 6.520 2.150 6.920 2.550 ;
      RECT 33.880 2.150 34.280 2.550 ;
      RECT 53.615 2.150 54.015 2.550 ;
      RECT 67.815 2.150 68.215 2.550 ;
      RECT 6.365 3.815 13.765 5.370 ;
      RECT 18.615 3.815 22.315 5.370 ;
      RECT 27.165 3.815 34.565 5.370 ;
      RECT 43.115 3.815 54.215 5.370 ;
      RECT 59.065 3.815 62.765 5.370 ;
      RECT 67.615 3.815 78.715 5.370 ;
      RECT 12.785 5.370 13.585 5.610 ;
      RECT 27.345 5.370 28.145 6.300 ;
      RECT 53.235 5.370 54.035 5.610 ;
      RECT 67.795 5.370 68.595 6.300 ;
      RECT 12.785 5.610 27.345 6.300 ;
      RECT 53.235 5.610 67.795 6.300 ;
      RECT 3.715 5.640 7.520 6.040 ;
      RECT 33.410 5.640 37.215 6.040 ;
      RECT 44.165 5.640 45.765 14.115 ;
      RECT 76.065 5.640 77.665 14.115 ;
      RECT 3.715 6.040 6.965 7.240 ;
      RECT 33.965 6.040 37.215 7.240 ;
      RECT 3.715 7.240 5.315 14.115 ;
      RECT 35.615 7.240 37.215 14.115 ;
      RECT 19.160 9.170 19.860 10.690 ;
      RECT 21.440 9.170 22.140 10.690 ;
      RECT 59.610 9.170 60.310 10.690 ;
      RECT 61.890 9.170 62.590 10.690 ;
      RECT 16.020 9.530 16.620 14.115 ;
      RECT 24.660 9.530 25.260 14.115 ;
      RECT 56.340 9.530 56.940 14.115 ;
      RECT 64.980 9.530 65.580 14.115 ;
      RECT 11.105 9.580 11.805 10.280 ;
      RECT 16.620 9.580 16.895 10.280 ;
      RECT 24.385 9.580 24.660 10.280 ;
      RECT 29.475 9.580 30.175 10.280 ;
      RECT 51.425 9.580 52.125 10.280 ;
      RECT 56.940 9.580 57.215 10.280 ;
      RECT 64.705 9.580 64.980 10.280 ;
      RECT 69.795 9.580 70.495 10.280 ;
      RECT 2.665 14.115 6.365 15.670 ;
      RECT 15.235 14.115 17.085 15.670 ;
      RECT 23.845 14.115 25.695 15.670 ;
      RECT 34.565 14.115 38.265 15.670 ;
      RECT 43.115 14.115 46.815 15.670 ;
      RECT 55.685 14.115 57.535 15.670 ;
      RECT 64.295 14.115 66.145 15.670 ;
      RECT 75.015 14.115 78.715 15.670 ;
      RECT 1.540 17.000 1.940 17.400 ;
      RECT 38.990 17.000 39.390 17.400 ;
      RECT 41.990 17.000 42.390 17.400 ;
      RECT 79.440 17.000 79.840 17.400 ;
    LAYER Metal3 ;
      RECT 10.900 0.250 12.010 0.600 ;
      RECT 18.955 0.250 20.065 0.600 ;
      RECT 29.270 0.250 30.380 0.600 ;
      RECT 51.220 0.250 52.330 0.600 ;
      RECT 59.405 0.250 60.515 0.600 ;
      RECT 69.590 0.250 70.700 0.600 ;
      RECT 10.855 0.600 12.055 9.930 ;
      RECT 18.910 0.600 20.110 9.930 ;
      RECT 29.225 0.600 30.425 9.930 ;
      RECT 51.175 0.600 52.375 9.930 ;
      RECT 59.360 0.600 60.560 9.930 ;
      RECT 69.545 0.600 70.745 9.930 ;
      RECT 21.400 1.500 21.800 1.900 ;
      RECT 53.615 2.150 54.015 11.700 ;
      RECT 67.815 2.150 68.215 13.100 ;
      RECT 21.010 4.045 21.440 5.155 ;
      RECT 21.440 4.045 22.120 4.600 ;
      RECT 61.460 4.045 61.890 5.155 ;
      RECT 61.890 4.045 62.570 4.600 ;
      RECT 21.440 4.600 22.140 10.690 ;
      RECT 61.890 4.600 62.590 10.690 ;
      RECT 21.165 5.155 21.440 9.930 ;
      RECT 61.615 5.155 61.890 9.930 ;
      RECT 11.105 9.930 11.805 10.280 ;
      RECT 19.160 9.930 19.860 10.690 ;
      RECT 29.475 9.930 30.175 10.280 ;
      RECT 51.425 9.930 52.125 10.280 ;
      RECT 59.610 9.930 60.310 10.690 ;
      RECT 69.795 9.930 70.495 10.280 ;
      RECT 9.160 11.300 53.615 11.700 ;
      RECT 24.760 12.700 67.815 13.100 ;
      RECT 1.540 17.000 60.720 17.400 ;
      RECT 61.200 17.000 79.840 17.400 ;
  END
END ph_ecl_clock_buffer

END LIBRARY
