VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_divider_static
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_divider_static 0 0 ;
  SIZE 202.080 BY 18.900 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.840 1.450 34.320 2.650 ;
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
        RECT 6.480 1.450 6.960 2.650 ;
    END
  END VREF
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 145.240 6.200 145.640 7.600 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 138.040 6.200 138.440 7.600 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 40.140 0.180 40.640 0.780 ;
      RECT 60.140 0.180 60.640 0.780 ;
      RECT 79.940 0.180 80.440 0.780 ;
      RECT 82.760 0.180 83.260 0.780 ;
      RECT 133.240 0.180 133.740 0.780 ;
      RECT 135.620 0.180 136.120 0.780 ;
      RECT 141.520 0.180 142.020 0.780 ;
      RECT 147.540 0.180 148.040 0.780 ;
      RECT 149.940 0.180 150.440 0.780 ;
      RECT 200.420 0.180 200.920 0.780 ;
      RECT 93.305 0.520 94.825 0.570 ;
      RECT 137.890 0.520 138.590 0.920 ;
      RECT 145.090 0.520 145.790 0.920 ;
      RECT 188.855 0.520 190.375 0.570 ;
      RECT 93.085 0.570 95.045 0.870 ;
      RECT 137.760 0.570 137.890 0.870 ;
      RECT 138.590 0.570 138.720 0.870 ;
      RECT 144.960 0.570 145.090 0.870 ;
      RECT 145.790 0.570 145.920 0.870 ;
      RECT 188.635 0.570 190.595 0.870 ;
      RECT 93.305 0.870 94.825 0.920 ;
      RECT 188.855 0.870 190.375 0.920 ;
      RECT 21.400 1.500 21.800 3.340 ;
      RECT 62.200 1.500 62.600 3.340 ;
      RECT 6.520 2.150 6.920 3.340 ;
      RECT 33.880 2.150 34.280 3.340 ;
      RECT 53.615 2.150 54.015 3.340 ;
      RECT 67.815 2.150 68.215 3.340 ;
      RECT 93.085 2.400 95.045 3.150 ;
      RECT 188.635 2.400 190.595 3.150 ;
      RECT 87.640 3.200 88.040 7.740 ;
      RECT 96.280 3.200 96.680 7.740 ;
      RECT 104.920 3.200 105.320 7.740 ;
      RECT 111.640 3.200 112.040 7.740 ;
      RECT 131.320 3.200 131.720 7.740 ;
      RECT 151.960 3.200 152.360 7.740 ;
      RECT 171.640 3.200 172.040 7.740 ;
      RECT 178.360 3.200 178.760 7.740 ;
      RECT 187.000 3.200 187.400 7.740 ;
      RECT 195.640 3.200 196.040 7.740 ;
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
      RECT 117.690 3.970 118.090 7.740 ;
      RECT 165.590 3.970 165.990 7.740 ;
      RECT 124.390 4.770 124.790 7.740 ;
      RECT 158.890 4.770 159.290 7.740 ;
      RECT 137.890 5.160 138.590 5.560 ;
      RECT 145.090 5.160 145.790 5.560 ;
      RECT 137.760 5.210 137.890 5.510 ;
      RECT 138.590 5.210 138.720 5.510 ;
      RECT 144.960 5.210 145.090 5.510 ;
      RECT 145.790 5.210 145.920 5.510 ;
      RECT 6.365 5.620 13.765 6.060 ;
      RECT 18.615 5.620 22.315 6.060 ;
      RECT 27.165 5.620 34.565 6.060 ;
      RECT 43.115 5.620 54.215 6.060 ;
      RECT 59.065 5.620 62.765 6.060 ;
      RECT 67.615 5.620 78.715 6.060 ;
      RECT 139.000 7.200 139.400 8.340 ;
      RECT 144.280 7.200 144.680 8.340 ;
      RECT 84.565 7.740 88.365 7.980 ;
      RECT 93.115 7.740 96.915 7.980 ;
      RECT 101.665 7.740 105.465 7.980 ;
      RECT 110.215 7.740 112.165 7.980 ;
      RECT 116.915 7.740 118.865 7.980 ;
      RECT 123.615 7.740 125.565 7.980 ;
      RECT 130.315 7.740 132.265 7.980 ;
      RECT 151.415 7.740 153.365 7.980 ;
      RECT 158.115 7.740 160.065 7.980 ;
      RECT 164.815 7.740 166.765 7.980 ;
      RECT 171.515 7.740 173.465 7.980 ;
      RECT 178.215 7.740 182.015 7.980 ;
      RECT 186.765 7.740 190.565 7.980 ;
      RECT 195.315 7.740 199.115 7.980 ;
      RECT 85.190 8.215 85.890 9.770 ;
      RECT 87.040 8.215 87.740 9.770 ;
      RECT 93.740 8.215 94.440 9.770 ;
      RECT 95.590 8.215 96.290 9.770 ;
      RECT 102.290 8.215 102.990 9.770 ;
      RECT 104.140 8.215 104.840 9.770 ;
      RECT 110.840 8.215 111.540 9.770 ;
      RECT 117.540 8.215 118.240 9.770 ;
      RECT 124.240 8.215 124.940 9.770 ;
      RECT 130.940 8.215 131.640 9.770 ;
      RECT 152.040 8.215 152.740 9.770 ;
      RECT 158.740 8.215 159.440 9.770 ;
      RECT 165.440 8.215 166.140 9.770 ;
      RECT 172.140 8.215 172.840 9.770 ;
      RECT 178.840 8.215 179.540 9.770 ;
      RECT 180.690 8.215 181.390 9.770 ;
      RECT 187.390 8.215 188.090 9.770 ;
      RECT 189.240 8.215 189.940 9.770 ;
      RECT 195.940 8.215 196.640 9.770 ;
      RECT 197.790 8.215 198.490 9.770 ;
      RECT 137.495 8.340 139.445 8.580 ;
      RECT 144.195 8.340 146.145 8.580 ;
      RECT 138.120 8.815 138.820 10.370 ;
      RECT 144.820 8.815 145.520 10.370 ;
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
      RECT 110.265 10.010 112.115 10.250 ;
      RECT 116.965 10.010 118.815 10.250 ;
      RECT 123.665 10.010 125.515 10.250 ;
      RECT 130.365 10.010 132.215 10.250 ;
      RECT 151.465 10.010 153.315 10.250 ;
      RECT 158.165 10.010 160.015 10.250 ;
      RECT 164.865 10.010 166.715 10.250 ;
      RECT 171.565 10.010 173.415 10.250 ;
      RECT 84.615 10.020 88.315 10.460 ;
      RECT 93.165 10.020 96.865 10.460 ;
      RECT 101.715 10.020 105.415 10.460 ;
      RECT 178.265 10.020 181.965 10.460 ;
      RECT 186.815 10.020 190.515 10.460 ;
      RECT 195.365 10.020 199.065 10.460 ;
      RECT 110.790 10.250 111.590 13.000 ;
      RECT 117.490 10.250 118.290 13.800 ;
      RECT 124.190 10.250 124.990 13.000 ;
      RECT 130.890 10.250 131.690 13.800 ;
      RECT 151.990 10.250 152.790 13.000 ;
      RECT 158.690 10.250 159.490 13.000 ;
      RECT 165.390 10.250 166.190 13.000 ;
      RECT 172.090 10.250 172.890 13.800 ;
      RECT 87.315 10.460 88.115 15.600 ;
      RECT 94.615 10.460 95.415 14.500 ;
      RECT 104.415 10.460 105.215 14.500 ;
      RECT 178.465 10.460 179.265 14.500 ;
      RECT 188.265 10.460 189.065 14.500 ;
      RECT 195.565 10.460 196.365 15.600 ;
      RECT 137.545 10.610 139.395 10.850 ;
      RECT 144.245 10.610 146.095 10.850 ;
      RECT 138.070 10.850 138.870 18.300 ;
      RECT 144.770 10.850 145.570 18.300 ;
      RECT 110.790 13.000 117.490 13.800 ;
      RECT 122.490 13.000 130.890 13.800 ;
      RECT 151.990 13.000 161.190 13.800 ;
      RECT 165.390 13.000 172.090 13.800 ;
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
      RECT 114.140 13.800 114.940 16.450 ;
      RECT 127.540 13.800 128.340 16.450 ;
      RECT 155.340 13.800 156.140 16.450 ;
      RECT 168.740 13.800 169.540 16.450 ;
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
      RECT 94.665 14.500 95.365 14.850 ;
      RECT 104.465 14.500 105.165 14.850 ;
      RECT 178.515 14.500 179.215 14.850 ;
      RECT 188.315 14.500 189.015 14.850 ;
      RECT 87.365 15.600 88.065 15.950 ;
      RECT 195.615 15.600 196.315 15.950 ;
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
      RECT 113.060 16.450 116.020 16.750 ;
      RECT 126.460 16.450 129.420 16.750 ;
      RECT 154.260 16.450 157.220 16.750 ;
      RECT 167.660 16.450 170.620 16.750 ;
      RECT 9.630 17.700 11.970 17.750 ;
      RECT 28.960 17.700 31.300 17.750 ;
      RECT 50.080 17.700 52.420 17.750 ;
      RECT 69.410 17.700 71.750 17.750 ;
      RECT 9.320 17.750 12.280 18.050 ;
      RECT 28.650 17.750 31.610 18.050 ;
      RECT 49.770 17.750 52.730 18.050 ;
      RECT 69.100 17.750 72.060 18.050 ;
      RECT 113.370 17.850 115.710 17.900 ;
      RECT 126.770 17.850 129.110 17.900 ;
      RECT 154.570 17.850 156.910 17.900 ;
      RECT 167.970 17.850 170.310 17.900 ;
      RECT 113.060 17.900 116.020 18.200 ;
      RECT 126.460 17.900 129.420 18.200 ;
      RECT 154.260 17.900 157.220 18.200 ;
      RECT 167.660 17.900 170.620 18.200 ;
      RECT 9.630 18.050 11.970 18.100 ;
      RECT 28.960 18.050 31.300 18.100 ;
      RECT 50.080 18.050 52.420 18.100 ;
      RECT 69.410 18.050 71.750 18.100 ;
      RECT 113.370 18.200 115.710 18.250 ;
      RECT 126.770 18.200 129.110 18.250 ;
      RECT 154.570 18.200 156.910 18.250 ;
      RECT 167.970 18.200 170.310 18.250 ;
      RECT 15.810 18.300 16.510 18.650 ;
      RECT 24.420 18.300 25.120 18.650 ;
      RECT 56.260 18.300 56.960 18.650 ;
      RECT 64.870 18.300 65.570 18.650 ;
      RECT 138.120 18.300 138.820 18.650 ;
      RECT 144.820 18.300 145.520 18.650 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 202.080 1.200 ;
      RECT 21.400 1.500 62.600 1.900 ;
      RECT 6.520 2.150 6.920 2.550 ;
      RECT 33.880 2.150 34.280 2.550 ;
      RECT 53.615 2.150 54.015 2.550 ;
      RECT 67.815 2.150 68.215 2.550 ;
      RECT 93.365 2.350 94.765 2.400 ;
      RECT 188.915 2.350 190.315 2.400 ;
      RECT 93.305 2.400 94.825 3.100 ;
      RECT 188.855 2.400 190.375 3.100 ;
      RECT 93.365 3.100 94.765 8.215 ;
      RECT 188.915 3.100 190.315 8.215 ;
      RECT 87.640 3.200 88.040 3.600 ;
      RECT 96.280 3.200 96.680 3.600 ;
      RECT 104.920 3.200 105.320 3.600 ;
      RECT 111.640 3.200 112.040 3.600 ;
      RECT 131.320 3.200 131.720 3.600 ;
      RECT 151.960 3.200 152.360 3.600 ;
      RECT 171.640 3.200 172.040 3.600 ;
      RECT 178.360 3.200 178.760 3.600 ;
      RECT 187.000 3.200 187.400 3.600 ;
      RECT 195.640 3.200 196.040 3.600 ;
      RECT 6.365 3.815 13.765 5.370 ;
      RECT 18.615 3.815 22.315 5.370 ;
      RECT 27.165 3.815 34.565 5.370 ;
      RECT 43.115 3.815 54.215 5.370 ;
      RECT 59.065 3.815 62.765 5.370 ;
      RECT 67.615 3.815 78.715 5.370 ;
      RECT 117.690 3.970 123.090 4.370 ;
      RECT 160.590 3.970 165.990 4.370 ;
      RECT 115.990 4.770 124.790 5.170 ;
      RECT 158.890 4.770 167.690 5.170 ;
      RECT 137.890 5.160 138.590 5.560 ;
      RECT 145.090 5.160 145.790 5.560 ;
      RECT 12.785 5.370 13.585 5.610 ;
      RECT 27.345 5.370 28.145 6.300 ;
      RECT 53.235 5.370 54.035 5.610 ;
      RECT 67.795 5.370 68.595 6.300 ;
      RECT 137.940 5.560 138.540 6.200 ;
      RECT 145.140 5.560 145.740 6.200 ;
      RECT 12.785 5.610 27.345 6.300 ;
      RECT 53.235 5.610 67.795 6.300 ;
      RECT 3.715 5.640 7.520 6.040 ;
      RECT 33.410 5.640 37.215 6.040 ;
      RECT 44.165 5.640 45.765 14.115 ;
      RECT 76.065 5.640 77.665 14.115 ;
      RECT 3.715 6.040 6.965 7.240 ;
      RECT 33.965 6.040 37.215 7.240 ;
      RECT 137.940 6.200 138.040 7.600 ;
      RECT 138.440 6.200 138.540 10.370 ;
      RECT 145.140 6.200 145.240 7.600 ;
      RECT 145.640 6.200 145.740 8.815 ;
      RECT 139.000 7.200 139.400 7.600 ;
      RECT 144.280 7.200 144.680 7.600 ;
      RECT 3.715 7.240 5.315 14.115 ;
      RECT 35.615 7.240 37.215 14.115 ;
      RECT 137.940 7.600 138.440 10.370 ;
      RECT 145.140 7.600 145.640 8.815 ;
      RECT 84.615 8.215 88.315 9.770 ;
      RECT 93.165 8.215 96.865 9.770 ;
      RECT 101.715 8.215 105.415 9.770 ;
      RECT 110.265 8.215 112.115 9.770 ;
      RECT 116.965 8.215 118.815 9.770 ;
      RECT 123.665 8.215 125.515 9.770 ;
      RECT 130.365 8.215 132.215 9.770 ;
      RECT 151.465 8.215 153.315 9.770 ;
      RECT 158.165 8.215 160.015 9.770 ;
      RECT 164.865 8.215 166.715 9.770 ;
      RECT 171.565 8.215 173.415 9.770 ;
      RECT 178.265 8.215 181.965 9.770 ;
      RECT 186.815 8.215 190.515 9.770 ;
      RECT 195.365 8.215 199.065 9.770 ;
      RECT 137.545 8.815 137.940 10.370 ;
      RECT 138.540 8.815 139.395 10.370 ;
      RECT 144.245 8.815 146.095 10.370 ;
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
      RECT 114.520 13.200 114.920 13.600 ;
      RECT 115.990 13.200 116.390 13.600 ;
      RECT 122.690 13.200 123.090 13.600 ;
      RECT 127.960 13.200 128.360 13.600 ;
      RECT 155.320 13.200 155.720 13.600 ;
      RECT 160.590 13.200 160.990 13.600 ;
      RECT 167.290 13.200 167.690 13.600 ;
      RECT 168.760 13.200 169.160 13.600 ;
      RECT 84.815 14.100 102.715 14.900 ;
      RECT 104.415 14.100 131.690 14.900 ;
      RECT 151.990 14.100 179.265 14.900 ;
      RECT 180.965 14.100 198.865 14.900 ;
      RECT 2.665 14.115 6.365 15.670 ;
      RECT 15.235 14.115 17.085 15.670 ;
      RECT 23.845 14.115 25.695 15.670 ;
      RECT 34.565 14.115 38.265 15.670 ;
      RECT 43.115 14.115 46.815 15.670 ;
      RECT 55.685 14.115 57.535 15.670 ;
      RECT 64.295 14.115 66.145 15.670 ;
      RECT 75.015 14.115 78.715 15.670 ;
      RECT 87.315 15.200 124.990 16.000 ;
      RECT 158.690 15.200 196.365 16.000 ;
      RECT 1.540 17.000 1.940 17.400 ;
      RECT 38.990 17.000 39.390 17.400 ;
      RECT 41.990 17.000 42.390 17.400 ;
      RECT 79.440 17.000 79.840 17.400 ;
      RECT 0.000 17.700 202.080 18.900 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 6.180 1.200 ;
      RECT 7.260 0.000 10.555 1.200 ;
      RECT 12.355 0.000 18.610 1.200 ;
      RECT 20.410 0.000 28.925 1.200 ;
      RECT 30.725 0.000 33.540 1.200 ;
      RECT 34.620 0.000 50.875 1.200 ;
      RECT 52.675 0.000 59.060 1.200 ;
      RECT 60.860 0.000 61.860 1.200 ;
      RECT 62.940 0.000 69.245 1.200 ;
      RECT 71.045 0.000 202.080 1.200 ;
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
      RECT 87.600 2.000 88.080 3.700 ;
      RECT 96.240 2.000 96.720 3.700 ;
      RECT 104.880 2.000 105.360 3.700 ;
      RECT 111.600 2.000 112.080 3.700 ;
      RECT 131.280 2.000 131.760 3.700 ;
      RECT 151.920 2.000 152.400 3.700 ;
      RECT 171.600 2.000 172.080 3.700 ;
      RECT 178.320 2.000 178.800 3.700 ;
      RECT 186.960 2.000 187.440 3.700 ;
      RECT 195.600 2.000 196.080 3.700 ;
      RECT 53.615 2.150 54.015 11.700 ;
      RECT 67.815 2.150 68.215 13.100 ;
      RECT 122.690 3.970 123.090 13.600 ;
      RECT 160.590 3.970 160.990 13.600 ;
      RECT 21.010 4.045 21.440 5.155 ;
      RECT 21.440 4.045 22.120 4.600 ;
      RECT 61.460 4.045 61.890 5.155 ;
      RECT 61.890 4.045 62.570 4.600 ;
      RECT 21.440 4.600 22.140 10.690 ;
      RECT 61.890 4.600 62.590 10.690 ;
      RECT 115.990 4.770 116.390 13.600 ;
      RECT 167.290 4.770 167.690 13.600 ;
      RECT 21.165 5.155 21.440 9.930 ;
      RECT 61.615 5.155 61.890 9.930 ;
      RECT 138.960 6.200 139.440 7.600 ;
      RECT 144.240 6.200 144.720 7.600 ;
      RECT 84.865 8.445 85.565 9.000 ;
      RECT 101.965 8.445 102.665 9.000 ;
      RECT 110.840 8.445 111.540 9.000 ;
      RECT 117.540 8.445 118.240 9.000 ;
      RECT 124.240 8.445 124.940 9.000 ;
      RECT 130.940 8.445 131.640 9.000 ;
      RECT 152.040 8.445 152.740 9.000 ;
      RECT 158.740 8.445 159.440 9.000 ;
      RECT 165.440 8.445 166.140 9.000 ;
      RECT 172.140 8.445 172.840 9.000 ;
      RECT 181.015 8.445 181.715 9.000 ;
      RECT 198.115 8.445 198.815 9.000 ;
      RECT 84.815 9.000 85.615 14.500 ;
      RECT 101.915 9.000 102.715 14.500 ;
      RECT 110.790 9.000 111.590 14.500 ;
      RECT 117.490 9.000 118.290 15.600 ;
      RECT 124.190 9.000 124.990 15.600 ;
      RECT 130.890 9.000 131.690 14.500 ;
      RECT 151.990 9.000 152.790 14.500 ;
      RECT 158.690 9.000 159.490 15.600 ;
      RECT 165.390 9.000 166.190 15.600 ;
      RECT 172.090 9.000 172.890 14.500 ;
      RECT 180.965 9.000 181.765 14.500 ;
      RECT 198.065 9.000 198.865 14.500 ;
      RECT 11.105 9.930 11.805 10.280 ;
      RECT 19.160 9.930 19.860 10.690 ;
      RECT 29.475 9.930 30.175 10.280 ;
      RECT 51.425 9.930 52.125 10.280 ;
      RECT 59.610 9.930 60.310 10.690 ;
      RECT 69.795 9.930 70.495 10.280 ;
      RECT 56.400 10.300 56.880 11.100 ;
      RECT 65.040 10.300 65.520 11.100 ;
      RECT 9.160 11.300 53.615 11.700 ;
      RECT 24.760 12.700 67.815 13.100 ;
      RECT 114.520 13.200 114.920 13.600 ;
      RECT 127.960 13.200 128.360 13.600 ;
      RECT 155.320 13.200 155.720 13.600 ;
      RECT 168.760 13.200 169.160 13.600 ;
      RECT 84.865 14.500 85.565 14.850 ;
      RECT 101.965 14.500 102.665 14.850 ;
      RECT 110.840 14.500 111.540 14.850 ;
      RECT 130.940 14.500 131.640 14.850 ;
      RECT 152.040 14.500 152.740 14.850 ;
      RECT 172.140 14.500 172.840 14.850 ;
      RECT 181.015 14.500 181.715 14.850 ;
      RECT 198.115 14.500 198.815 14.850 ;
      RECT 117.540 15.600 118.240 15.950 ;
      RECT 124.240 15.600 124.940 15.950 ;
      RECT 158.740 15.600 159.440 15.950 ;
      RECT 165.440 15.600 166.140 15.950 ;
      RECT 1.540 17.000 60.720 17.400 ;
      RECT 61.200 17.000 79.840 17.400 ;
      RECT 0.000 17.700 202.080 18.900 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 202.080 1.200 ;
      RECT 62.200 1.575 62.600 2.100 ;
      RECT 96.280 1.700 96.680 3.050 ;
      RECT 187.000 1.700 187.400 3.050 ;
      RECT 87.640 2.650 88.040 7.000 ;
      RECT 104.920 2.650 105.320 4.600 ;
      RECT 111.640 2.650 112.040 9.200 ;
      RECT 131.320 2.650 131.720 13.200 ;
      RECT 151.960 2.650 152.360 11.200 ;
      RECT 171.640 2.650 172.040 15.200 ;
      RECT 178.360 2.650 178.760 7.000 ;
      RECT 195.640 2.650 196.040 4.600 ;
      RECT 65.080 4.200 65.480 10.900 ;
      RECT 56.440 6.600 56.840 10.900 ;
      RECT 139.000 6.700 139.400 13.200 ;
      RECT 144.280 6.700 144.680 9.200 ;
      RECT 168.760 8.800 169.160 13.600 ;
      RECT 114.520 10.800 114.920 13.600 ;
      RECT 155.320 12.800 155.720 13.600 ;
      RECT 127.960 13.200 128.360 15.200 ;
      RECT 0.000 17.700 202.080 18.900 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 202.080 1.200 ;
      RECT 62.200 1.700 187.400 2.100 ;
      RECT 65.080 4.200 196.040 4.600 ;
      RECT 56.440 6.600 185.000 7.000 ;
      RECT 111.640 8.800 169.160 9.200 ;
      RECT 105.080 10.800 152.360 11.200 ;
      RECT 102.200 12.800 155.720 13.200 ;
      RECT 127.960 14.800 172.040 15.200 ;
      RECT 0.000 17.700 202.080 18.900 ;
  END
END ph_divider_static

END LIBRARY
