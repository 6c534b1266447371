VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_divider_static
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_divider_static 0 0 ;
  SIZE 202.080 BY 18.900 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.680 1.450 38.160 2.650 ;
    END
  END A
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
      LAYER TopMetal1 ;
        RECT 0.000 17.260 202.080 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 202.080 1.640 ;
    END
  END VEE
  PIN VREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.640 1.450 3.120 2.650 ;
    END
  END VREF
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 198.520 6.200 198.920 7.600 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 191.320 6.200 191.720 7.600 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 40.140 0.180 40.640 0.780 ;
      RECT 60.140 0.180 60.640 0.780 ;
      RECT 79.940 0.180 80.440 0.780 ;
      RECT 82.740 0.180 83.240 0.780 ;
      RECT 133.220 0.180 133.720 0.780 ;
      RECT 136.020 0.180 136.520 0.780 ;
      RECT 186.500 0.180 187.000 0.780 ;
      RECT 188.900 0.180 189.400 0.780 ;
      RECT 194.800 0.180 195.300 0.780 ;
      RECT 200.820 0.180 201.320 0.780 ;
      RECT 121.655 0.520 123.175 0.570 ;
      RECT 174.935 0.520 176.455 0.570 ;
      RECT 191.170 0.520 191.870 0.920 ;
      RECT 198.370 0.520 199.070 0.920 ;
      RECT 121.435 0.570 123.395 0.870 ;
      RECT 174.715 0.570 176.675 0.870 ;
      RECT 191.040 0.570 191.170 0.870 ;
      RECT 191.870 0.570 192.000 0.870 ;
      RECT 198.240 0.570 198.370 0.870 ;
      RECT 199.070 0.570 199.200 0.870 ;
      RECT 121.655 0.870 123.175 0.920 ;
      RECT 174.935 0.870 176.455 0.920 ;
      RECT 21.400 1.500 21.800 3.340 ;
      RECT 62.200 1.500 62.600 3.340 ;
      RECT 2.680 2.150 3.080 3.340 ;
      RECT 37.720 2.150 38.120 3.340 ;
      RECT 53.615 2.150 54.015 3.340 ;
      RECT 67.815 2.150 68.215 3.340 ;
      RECT 121.435 2.400 123.395 3.150 ;
      RECT 174.715 2.400 176.675 3.150 ;
      RECT 84.760 3.200 85.160 7.740 ;
      RECT 104.440 3.200 104.840 7.740 ;
      RECT 111.160 3.200 111.560 7.740 ;
      RECT 119.800 3.200 120.200 7.740 ;
      RECT 128.440 3.200 128.840 7.740 ;
      RECT 138.040 3.200 138.440 7.740 ;
      RECT 157.720 3.200 158.120 7.740 ;
      RECT 164.440 3.200 164.840 7.740 ;
      RECT 173.080 3.200 173.480 7.740 ;
      RECT 181.720 3.200 182.120 7.740 ;
      RECT 2.615 3.340 13.815 3.580 ;
      RECT 18.565 3.340 22.365 3.580 ;
      RECT 27.115 3.340 38.315 3.580 ;
      RECT 43.065 3.340 54.265 3.580 ;
      RECT 59.015 3.340 62.815 3.580 ;
      RECT 67.565 3.340 78.765 3.580 ;
      RECT 3.240 3.815 3.940 5.370 ;
      RECT 5.090 3.815 5.790 5.370 ;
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
      RECT 35.140 3.815 35.840 5.370 ;
      RECT 36.990 3.815 37.690 5.370 ;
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
      RECT 98.390 3.970 98.790 7.740 ;
      RECT 151.670 3.970 152.070 7.740 ;
      RECT 91.690 4.770 92.090 7.740 ;
      RECT 144.970 4.770 145.370 7.740 ;
      RECT 191.170 5.160 191.870 5.560 ;
      RECT 198.370 5.160 199.070 5.560 ;
      RECT 191.040 5.210 191.170 5.510 ;
      RECT 191.870 5.210 192.000 5.510 ;
      RECT 198.240 5.210 198.370 5.510 ;
      RECT 199.070 5.210 199.200 5.510 ;
      RECT 2.665 5.620 13.765 6.060 ;
      RECT 18.615 5.620 22.315 6.060 ;
      RECT 27.165 5.620 38.265 6.060 ;
      RECT 43.115 5.620 54.215 6.060 ;
      RECT 59.065 5.620 62.765 6.060 ;
      RECT 67.615 5.620 78.715 6.060 ;
      RECT 192.280 7.200 192.680 8.340 ;
      RECT 197.560 7.200 197.960 8.340 ;
      RECT 84.215 7.740 86.165 7.980 ;
      RECT 90.915 7.740 92.865 7.980 ;
      RECT 97.615 7.740 99.565 7.980 ;
      RECT 104.315 7.740 106.265 7.980 ;
      RECT 111.015 7.740 114.815 7.980 ;
      RECT 119.565 7.740 123.365 7.980 ;
      RECT 128.115 7.740 131.915 7.980 ;
      RECT 137.495 7.740 139.445 7.980 ;
      RECT 144.195 7.740 146.145 7.980 ;
      RECT 150.895 7.740 152.845 7.980 ;
      RECT 157.595 7.740 159.545 7.980 ;
      RECT 164.295 7.740 168.095 7.980 ;
      RECT 172.845 7.740 176.645 7.980 ;
      RECT 181.395 7.740 185.195 7.980 ;
      RECT 84.840 8.215 85.540 9.770 ;
      RECT 91.540 8.215 92.240 9.770 ;
      RECT 98.240 8.215 98.940 9.770 ;
      RECT 104.940 8.215 105.640 9.770 ;
      RECT 111.640 8.215 112.340 9.770 ;
      RECT 113.490 8.215 114.190 9.770 ;
      RECT 120.190 8.215 120.890 9.770 ;
      RECT 122.040 8.215 122.740 9.770 ;
      RECT 128.740 8.215 129.440 9.770 ;
      RECT 130.590 8.215 131.290 9.770 ;
      RECT 138.120 8.215 138.820 9.770 ;
      RECT 144.820 8.215 145.520 9.770 ;
      RECT 151.520 8.215 152.220 9.770 ;
      RECT 158.220 8.215 158.920 9.770 ;
      RECT 164.920 8.215 165.620 9.770 ;
      RECT 166.770 8.215 167.470 9.770 ;
      RECT 173.470 8.215 174.170 9.770 ;
      RECT 175.320 8.215 176.020 9.770 ;
      RECT 182.020 8.215 182.720 9.770 ;
      RECT 183.870 8.215 184.570 9.770 ;
      RECT 190.775 8.340 192.725 8.580 ;
      RECT 197.475 8.340 199.425 8.580 ;
      RECT 191.400 8.815 192.100 10.370 ;
      RECT 198.100 8.815 198.800 10.370 ;
      RECT 17.495 8.950 18.245 10.910 ;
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
      RECT 84.265 10.010 86.115 10.250 ;
      RECT 90.965 10.010 92.815 10.250 ;
      RECT 97.665 10.010 99.515 10.250 ;
      RECT 104.365 10.010 106.215 10.250 ;
      RECT 137.545 10.010 139.395 10.250 ;
      RECT 144.245 10.010 146.095 10.250 ;
      RECT 150.945 10.010 152.795 10.250 ;
      RECT 157.645 10.010 159.495 10.250 ;
      RECT 111.065 10.020 114.765 10.460 ;
      RECT 119.615 10.020 123.315 10.460 ;
      RECT 128.165 10.020 131.865 10.460 ;
      RECT 164.345 10.020 168.045 10.460 ;
      RECT 172.895 10.020 176.595 10.460 ;
      RECT 181.445 10.020 185.145 10.460 ;
      RECT 84.790 10.250 85.590 13.000 ;
      RECT 91.490 10.250 92.290 13.000 ;
      RECT 98.190 10.250 98.990 13.000 ;
      RECT 104.890 10.250 105.690 13.800 ;
      RECT 138.070 10.250 138.870 13.000 ;
      RECT 144.770 10.250 145.570 13.000 ;
      RECT 151.470 10.250 152.270 13.000 ;
      RECT 158.170 10.250 158.970 13.800 ;
      RECT 111.265 10.460 112.065 14.500 ;
      RECT 121.065 10.460 121.865 14.500 ;
      RECT 128.365 10.460 129.165 15.600 ;
      RECT 164.545 10.460 165.345 14.500 ;
      RECT 174.345 10.460 175.145 14.500 ;
      RECT 181.645 10.460 182.445 15.600 ;
      RECT 190.825 10.610 192.675 10.850 ;
      RECT 197.525 10.610 199.375 10.850 ;
      RECT 191.350 10.850 192.150 18.300 ;
      RECT 198.050 10.850 198.850 18.300 ;
      RECT 84.790 13.000 93.990 13.800 ;
      RECT 98.190 13.000 104.890 13.800 ;
      RECT 138.070 13.000 147.270 13.800 ;
      RECT 151.470 13.000 158.170 13.800 ;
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
      RECT 88.140 13.800 88.940 16.450 ;
      RECT 101.540 13.800 102.340 16.450 ;
      RECT 141.420 13.800 142.220 16.450 ;
      RECT 154.820 13.800 155.620 16.450 ;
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
      RECT 111.315 14.500 112.015 14.850 ;
      RECT 121.115 14.500 121.815 14.850 ;
      RECT 164.595 14.500 165.295 14.850 ;
      RECT 174.395 14.500 175.095 14.850 ;
      RECT 7.615 15.150 12.280 15.450 ;
      RECT 28.650 15.150 33.315 15.450 ;
      RECT 128.415 15.600 129.115 15.950 ;
      RECT 181.695 15.600 182.395 15.950 ;
      RECT 15.235 15.910 17.085 16.150 ;
      RECT 23.845 15.910 25.695 16.150 ;
      RECT 55.685 15.910 57.535 16.150 ;
      RECT 64.295 15.910 66.145 16.150 ;
      RECT 2.665 15.920 7.615 16.360 ;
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
      RECT 87.060 16.450 90.020 16.750 ;
      RECT 100.460 16.450 103.420 16.750 ;
      RECT 140.340 16.450 143.300 16.750 ;
      RECT 153.740 16.450 156.700 16.750 ;
      RECT 9.630 17.700 11.970 17.750 ;
      RECT 28.960 17.700 31.300 17.750 ;
      RECT 50.080 17.700 52.420 17.750 ;
      RECT 69.410 17.700 71.750 17.750 ;
      RECT 9.320 17.750 12.280 18.050 ;
      RECT 28.650 17.750 31.610 18.050 ;
      RECT 49.770 17.750 52.730 18.050 ;
      RECT 69.100 17.750 72.060 18.050 ;
      RECT 87.370 17.850 89.710 17.900 ;
      RECT 100.770 17.850 103.110 17.900 ;
      RECT 140.650 17.850 142.990 17.900 ;
      RECT 154.050 17.850 156.390 17.900 ;
      RECT 87.060 17.900 90.020 18.200 ;
      RECT 100.460 17.900 103.420 18.200 ;
      RECT 140.340 17.900 143.300 18.200 ;
      RECT 153.740 17.900 156.700 18.200 ;
      RECT 9.630 18.050 11.970 18.100 ;
      RECT 28.960 18.050 31.300 18.100 ;
      RECT 50.080 18.050 52.420 18.100 ;
      RECT 69.410 18.050 71.750 18.100 ;
      RECT 87.370 18.200 89.710 18.250 ;
      RECT 100.770 18.200 103.110 18.250 ;
      RECT 140.650 18.200 142.990 18.250 ;
      RECT 154.050 18.200 156.390 18.250 ;
      RECT 15.810 18.300 16.510 18.650 ;
      RECT 24.420 18.300 25.120 18.650 ;
      RECT 56.260 18.300 56.960 18.650 ;
      RECT 64.870 18.300 65.570 18.650 ;
      RECT 191.400 18.300 192.100 18.650 ;
      RECT 198.100 18.300 198.800 18.650 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 202.080 1.200 ;
      RECT 21.400 1.500 62.600 1.900 ;
      RECT 2.680 2.150 3.080 2.550 ;
      RECT 37.720 2.150 38.120 2.550 ;
      RECT 53.615 2.150 54.015 2.550 ;
      RECT 67.815 2.150 68.215 2.550 ;
      RECT 121.715 2.350 123.115 2.400 ;
      RECT 174.995 2.350 176.395 2.400 ;
      RECT 121.655 2.400 123.175 3.100 ;
      RECT 174.935 2.400 176.455 3.100 ;
      RECT 121.715 3.100 123.115 8.215 ;
      RECT 174.995 3.100 176.395 8.215 ;
      RECT 84.760 3.200 85.160 3.600 ;
      RECT 104.440 3.200 104.840 3.600 ;
      RECT 111.160 3.200 111.560 3.600 ;
      RECT 119.800 3.200 120.200 3.600 ;
      RECT 128.440 3.200 128.840 3.600 ;
      RECT 138.040 3.200 138.440 3.600 ;
      RECT 157.720 3.200 158.120 3.600 ;
      RECT 164.440 3.200 164.840 3.600 ;
      RECT 173.080 3.200 173.480 3.600 ;
      RECT 181.720 3.200 182.120 3.600 ;
      RECT 2.665 3.815 13.765 5.370 ;
      RECT 18.615 3.815 22.315 5.370 ;
      RECT 27.165 3.815 38.265 5.370 ;
      RECT 43.115 3.815 54.215 5.370 ;
      RECT 59.065 3.815 62.765 5.370 ;
      RECT 67.615 3.815 78.715 5.370 ;
      RECT 93.390 3.970 98.790 4.370 ;
      RECT 146.670 3.970 152.070 4.370 ;
      RECT 91.690 4.770 100.490 5.170 ;
      RECT 144.970 4.770 153.770 5.170 ;
      RECT 191.170 5.160 191.870 5.560 ;
      RECT 198.370 5.160 199.070 5.560 ;
      RECT 12.785 5.370 13.585 5.600 ;
      RECT 27.345 5.370 28.145 6.300 ;
      RECT 53.235 5.370 54.035 5.600 ;
      RECT 67.795 5.370 68.595 6.300 ;
      RECT 191.220 5.560 191.820 6.200 ;
      RECT 198.420 5.560 199.020 6.200 ;
      RECT 12.785 5.600 27.345 6.300 ;
      RECT 53.235 5.600 67.795 6.300 ;
      RECT 3.715 5.640 5.315 14.115 ;
      RECT 35.615 5.640 37.215 14.115 ;
      RECT 44.165 5.640 45.765 14.115 ;
      RECT 76.065 5.640 77.665 14.115 ;
      RECT 191.220 6.200 191.320 7.600 ;
      RECT 191.720 6.200 191.820 10.370 ;
      RECT 198.420 6.200 198.520 7.600 ;
      RECT 198.920 6.200 199.020 8.815 ;
      RECT 192.280 7.200 192.680 7.600 ;
      RECT 197.560 7.200 197.960 7.600 ;
      RECT 191.220 7.600 191.720 10.370 ;
      RECT 198.420 7.600 198.920 8.815 ;
      RECT 84.265 8.215 86.115 9.770 ;
      RECT 90.965 8.215 92.815 9.770 ;
      RECT 97.665 8.215 99.515 9.770 ;
      RECT 104.365 8.215 106.215 9.770 ;
      RECT 111.065 8.215 114.765 9.770 ;
      RECT 119.615 8.215 123.315 9.770 ;
      RECT 128.165 8.215 131.865 9.770 ;
      RECT 137.545 8.215 139.395 9.770 ;
      RECT 144.245 8.215 146.095 9.770 ;
      RECT 150.945 8.215 152.795 9.770 ;
      RECT 157.645 8.215 159.495 9.770 ;
      RECT 164.345 8.215 168.045 9.770 ;
      RECT 172.895 8.215 176.595 9.770 ;
      RECT 181.445 8.215 185.145 9.770 ;
      RECT 190.825 8.815 191.220 10.370 ;
      RECT 191.820 8.815 192.675 10.370 ;
      RECT 197.525 8.815 199.375 10.370 ;
      RECT 17.520 9.170 18.220 10.690 ;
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
      RECT 88.120 13.200 88.520 13.600 ;
      RECT 93.390 13.200 93.790 13.600 ;
      RECT 100.090 13.200 100.490 13.600 ;
      RECT 101.560 13.200 101.960 13.600 ;
      RECT 141.400 13.200 141.800 13.600 ;
      RECT 146.670 13.200 147.070 13.600 ;
      RECT 153.370 13.200 153.770 13.600 ;
      RECT 154.840 13.200 155.240 13.600 ;
      RECT 84.790 14.100 112.065 14.900 ;
      RECT 113.765 14.100 131.665 14.900 ;
      RECT 138.070 14.100 165.345 14.900 ;
      RECT 167.045 14.100 184.945 14.900 ;
      RECT 2.665 14.115 6.365 15.670 ;
      RECT 15.235 14.115 17.085 15.670 ;
      RECT 23.845 14.115 25.695 15.670 ;
      RECT 34.565 14.115 38.265 15.670 ;
      RECT 43.115 14.115 46.815 15.670 ;
      RECT 55.685 14.115 57.535 15.670 ;
      RECT 64.295 14.115 66.145 15.670 ;
      RECT 75.015 14.115 78.715 15.670 ;
      RECT 91.490 15.200 129.165 16.000 ;
      RECT 144.770 15.200 182.445 16.000 ;
      RECT 1.540 17.000 1.940 17.400 ;
      RECT 38.990 17.000 39.390 17.400 ;
      RECT 41.990 17.000 42.390 17.400 ;
      RECT 79.440 17.000 79.840 17.400 ;
      RECT 0.000 17.700 202.080 18.900 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 2.340 1.200 ;
      RECT 3.420 0.000 10.555 1.200 ;
      RECT 12.355 0.000 16.970 1.200 ;
      RECT 18.770 0.000 28.925 1.200 ;
      RECT 30.725 0.000 37.380 1.200 ;
      RECT 38.460 0.000 50.875 1.200 ;
      RECT 52.675 0.000 59.060 1.200 ;
      RECT 60.860 0.000 61.860 1.200 ;
      RECT 62.940 0.000 69.245 1.200 ;
      RECT 71.045 0.000 202.080 1.200 ;
      RECT 10.900 0.250 12.010 0.600 ;
      RECT 17.315 0.250 18.425 0.600 ;
      RECT 29.270 0.250 30.380 0.600 ;
      RECT 51.220 0.250 52.330 0.600 ;
      RECT 59.405 0.250 60.515 0.600 ;
      RECT 69.590 0.250 70.700 0.600 ;
      RECT 10.855 0.600 12.055 9.930 ;
      RECT 17.270 0.600 18.470 9.930 ;
      RECT 29.225 0.600 30.425 9.930 ;
      RECT 51.175 0.600 52.375 9.930 ;
      RECT 59.360 0.600 60.560 9.930 ;
      RECT 69.545 0.600 70.745 9.930 ;
      RECT 21.400 1.500 21.800 1.900 ;
      RECT 84.720 2.000 85.200 3.700 ;
      RECT 104.400 2.000 104.880 3.700 ;
      RECT 111.120 2.000 111.600 3.700 ;
      RECT 119.760 2.000 120.240 3.700 ;
      RECT 128.400 2.000 128.880 3.700 ;
      RECT 138.000 2.000 138.480 3.700 ;
      RECT 157.680 2.000 158.160 3.700 ;
      RECT 164.400 2.000 164.880 3.700 ;
      RECT 173.040 2.000 173.520 3.700 ;
      RECT 181.680 2.000 182.160 3.700 ;
      RECT 53.615 2.150 54.015 11.700 ;
      RECT 67.815 2.150 68.215 13.100 ;
      RECT 93.390 3.970 93.790 13.600 ;
      RECT 146.670 3.970 147.070 13.600 ;
      RECT 21.010 4.045 21.440 5.155 ;
      RECT 21.440 4.045 22.120 4.600 ;
      RECT 61.460 4.045 61.890 5.155 ;
      RECT 61.890 4.045 62.570 4.600 ;
      RECT 21.440 4.600 22.140 10.690 ;
      RECT 61.890 4.600 62.590 10.690 ;
      RECT 100.090 4.770 100.490 13.600 ;
      RECT 153.370 4.770 153.770 13.600 ;
      RECT 21.165 5.155 21.440 9.930 ;
      RECT 61.615 5.155 61.890 9.930 ;
      RECT 192.240 6.200 192.720 7.600 ;
      RECT 197.520 6.200 198.000 7.600 ;
      RECT 84.840 8.445 85.540 9.000 ;
      RECT 91.540 8.445 92.240 9.000 ;
      RECT 98.240 8.445 98.940 9.000 ;
      RECT 104.940 8.445 105.640 9.000 ;
      RECT 113.815 8.445 114.515 9.000 ;
      RECT 130.915 8.445 131.615 9.000 ;
      RECT 138.120 8.445 138.820 9.000 ;
      RECT 144.820 8.445 145.520 9.000 ;
      RECT 151.520 8.445 152.220 9.000 ;
      RECT 158.220 8.445 158.920 9.000 ;
      RECT 167.095 8.445 167.795 9.000 ;
      RECT 184.195 8.445 184.895 9.000 ;
      RECT 84.790 9.000 85.590 14.500 ;
      RECT 91.490 9.000 92.290 15.600 ;
      RECT 98.190 9.000 98.990 15.600 ;
      RECT 104.890 9.000 105.690 14.500 ;
      RECT 113.765 9.000 114.565 14.500 ;
      RECT 130.865 9.000 131.665 14.500 ;
      RECT 138.070 9.000 138.870 14.500 ;
      RECT 144.770 9.000 145.570 15.600 ;
      RECT 151.470 9.000 152.270 15.600 ;
      RECT 158.170 9.000 158.970 14.500 ;
      RECT 167.045 9.000 167.845 14.500 ;
      RECT 184.145 9.000 184.945 14.500 ;
      RECT 11.105 9.930 11.805 10.280 ;
      RECT 17.520 9.930 18.220 10.690 ;
      RECT 29.475 9.930 30.175 10.280 ;
      RECT 51.425 9.930 52.125 10.280 ;
      RECT 59.610 9.930 60.310 10.690 ;
      RECT 69.795 9.930 70.495 10.280 ;
      RECT 56.400 10.300 56.880 11.100 ;
      RECT 65.040 10.300 65.520 11.100 ;
      RECT 9.160 11.300 53.615 11.700 ;
      RECT 24.760 12.700 67.815 13.100 ;
      RECT 88.120 13.200 88.520 13.600 ;
      RECT 101.560 13.200 101.960 13.600 ;
      RECT 141.400 13.200 141.800 13.600 ;
      RECT 154.840 13.200 155.240 13.600 ;
      RECT 84.840 14.500 85.540 14.850 ;
      RECT 104.940 14.500 105.640 14.850 ;
      RECT 113.815 14.500 114.515 14.850 ;
      RECT 130.915 14.500 131.615 14.850 ;
      RECT 138.120 14.500 138.820 14.850 ;
      RECT 158.220 14.500 158.920 14.850 ;
      RECT 167.095 14.500 167.795 14.850 ;
      RECT 184.195 14.500 184.895 14.850 ;
      RECT 91.540 15.600 92.240 15.950 ;
      RECT 98.240 15.600 98.940 15.950 ;
      RECT 144.820 15.600 145.520 15.950 ;
      RECT 151.520 15.600 152.220 15.950 ;
      RECT 1.540 17.000 60.720 17.400 ;
      RECT 61.200 17.000 79.840 17.400 ;
      RECT 0.000 17.700 88.120 18.900 ;
      RECT 158.120 17.700 202.080 18.900 ;
      RECT 89.540 17.745 92.700 18.855 ;
      RECT 97.540 17.745 100.700 18.855 ;
      RECT 105.540 17.745 108.700 18.855 ;
      RECT 113.540 17.745 116.700 18.855 ;
      RECT 121.540 17.745 124.700 18.855 ;
      RECT 129.540 17.745 132.700 18.855 ;
      RECT 137.540 17.745 140.700 18.855 ;
      RECT 145.540 17.745 148.700 18.855 ;
      RECT 153.540 17.745 156.700 18.855 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 202.080 1.200 ;
      RECT 62.200 1.575 62.600 2.100 ;
      RECT 119.800 1.700 120.200 3.050 ;
      RECT 173.080 1.700 173.480 3.050 ;
      RECT 84.760 2.650 85.160 12.200 ;
      RECT 104.440 2.650 104.840 10.000 ;
      RECT 111.160 2.650 111.560 4.600 ;
      RECT 128.440 2.650 128.840 6.800 ;
      RECT 138.040 2.650 138.440 14.600 ;
      RECT 157.720 2.650 158.120 16.800 ;
      RECT 164.440 2.650 164.840 6.800 ;
      RECT 181.720 2.650 182.120 4.600 ;
      RECT 65.080 4.200 65.480 10.900 ;
      RECT 56.440 6.400 56.840 10.900 ;
      RECT 192.280 6.700 192.680 12.200 ;
      RECT 197.560 6.700 197.960 10.000 ;
      RECT 154.840 9.600 155.240 13.600 ;
      RECT 141.400 11.800 141.800 13.600 ;
      RECT 88.120 13.200 88.520 16.800 ;
      RECT 101.560 13.200 101.960 14.600 ;
      RECT 0.000 17.700 88.120 18.900 ;
      RECT 158.120 17.700 202.080 18.900 ;
      RECT 89.540 17.745 92.700 18.855 ;
      RECT 97.540 17.745 100.700 18.855 ;
      RECT 105.540 17.745 108.700 18.855 ;
      RECT 113.540 17.745 116.700 18.855 ;
      RECT 121.540 17.745 124.700 18.855 ;
      RECT 129.540 17.745 132.700 18.855 ;
      RECT 137.540 17.745 140.700 18.855 ;
      RECT 145.540 17.745 148.700 18.855 ;
      RECT 153.540 17.745 156.700 18.855 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 202.080 1.200 ;
      RECT 62.200 1.700 173.480 2.100 ;
      RECT 65.080 4.200 182.120 4.600 ;
      RECT 56.440 6.400 171.280 6.800 ;
      RECT 87.840 9.600 197.960 10.000 ;
      RECT 84.760 11.800 192.680 12.200 ;
      RECT 101.560 14.200 138.440 14.600 ;
      RECT 88.120 16.400 158.120 16.800 ;
      RECT 0.000 17.700 88.120 18.900 ;
      RECT 158.120 17.700 202.080 18.900 ;
      RECT 89.540 17.745 92.700 18.855 ;
      RECT 97.540 17.745 100.700 18.855 ;
      RECT 105.540 17.745 108.700 18.855 ;
      RECT 113.540 17.745 116.700 18.855 ;
      RECT 121.540 17.745 124.700 18.855 ;
      RECT 129.540 17.745 132.700 18.855 ;
      RECT 137.540 17.745 140.700 18.855 ;
      RECT 145.540 17.745 148.700 18.855 ;
      RECT 153.540 17.745 156.700 18.855 ;
  END
END ph_divider_static

END LIBRARY
