VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_divider_hlo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_divider_hlo 0 0 ;
  SIZE 299.040 BY 18.900 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.840 1.450 34.320 2.650 ;
    END
  END A
  PIN SEL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 101.040 1.700 101.520 2.100 ;
    END
  END SEL[0]
  PIN SEL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 101.040 2.500 101.520 2.900 ;
    END
  END SEL[1]
  PIN SEL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 101.040 3.300 101.520 3.700 ;
    END
  END SEL[2]
  PIN SEL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 101.040 4.100 101.520 4.500 ;
    END
  END SEL[3]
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
        RECT 0.000 17.260 299.040 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 299.040 1.640 ;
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
        RECT 193.720 6.200 194.120 7.600 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 186.520 6.200 186.920 7.600 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 81.780 0.090 83.610 0.890 ;
      RECT 85.210 0.090 86.530 0.890 ;
      RECT 88.130 0.090 88.940 0.890 ;
      RECT 90.540 0.090 91.350 0.890 ;
      RECT 289.290 0.090 290.100 0.890 ;
      RECT 291.700 0.090 292.510 0.890 ;
      RECT 294.110 0.090 295.430 0.890 ;
      RECT 297.030 0.090 298.860 0.890 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 40.140 0.180 40.640 0.780 ;
      RECT 60.140 0.180 60.640 0.780 ;
      RECT 79.940 0.180 80.440 0.780 ;
      RECT 94.120 0.180 94.620 0.780 ;
      RECT 97.120 0.180 97.620 0.780 ;
      RECT 100.120 0.180 100.620 0.780 ;
      RECT 103.380 0.180 103.880 0.780 ;
      RECT 113.720 0.180 114.220 0.780 ;
      RECT 127.720 0.180 128.220 0.780 ;
      RECT 142.720 0.180 143.220 0.780 ;
      RECT 163.720 0.180 164.220 0.780 ;
      RECT 181.720 0.180 182.220 0.780 ;
      RECT 184.100 0.180 184.600 0.780 ;
      RECT 190.000 0.180 190.500 0.780 ;
      RECT 196.020 0.180 196.520 0.780 ;
      RECT 198.420 0.180 198.920 0.780 ;
      RECT 216.420 0.180 216.920 0.780 ;
      RECT 237.420 0.180 237.920 0.780 ;
      RECT 252.420 0.180 252.920 0.780 ;
      RECT 266.420 0.180 266.920 0.780 ;
      RECT 276.760 0.180 277.260 0.780 ;
      RECT 280.020 0.180 280.520 0.780 ;
      RECT 283.020 0.180 283.520 0.780 ;
      RECT 286.020 0.180 286.520 0.780 ;
      RECT 150.335 0.520 151.855 0.570 ;
      RECT 186.370 0.520 187.070 0.920 ;
      RECT 193.570 0.520 194.270 0.920 ;
      RECT 228.785 0.520 230.305 0.570 ;
      RECT 150.115 0.570 152.075 0.870 ;
      RECT 186.240 0.570 186.370 0.870 ;
      RECT 187.070 0.570 187.200 0.870 ;
      RECT 193.440 0.570 193.570 0.870 ;
      RECT 194.270 0.570 194.400 0.870 ;
      RECT 228.565 0.570 230.525 0.870 ;
      RECT 150.335 0.870 151.855 0.920 ;
      RECT 228.785 0.870 230.305 0.920 ;
      RECT 82.290 0.890 82.590 17.540 ;
      RECT 83.310 0.890 83.610 17.540 ;
      RECT 85.210 0.890 85.510 13.540 ;
      RECT 86.230 0.890 86.530 13.540 ;
      RECT 88.640 0.890 88.940 17.540 ;
      RECT 91.050 0.890 91.350 9.540 ;
      RECT 289.290 0.890 289.590 9.540 ;
      RECT 291.700 0.890 292.000 17.540 ;
      RECT 294.110 0.890 294.410 13.540 ;
      RECT 295.130 0.890 295.430 13.540 ;
      RECT 297.030 0.890 297.330 17.540 ;
      RECT 298.050 0.890 298.350 17.540 ;
      RECT 83.960 1.000 84.260 4.100 ;
      RECT 86.880 1.000 87.180 3.300 ;
      RECT 89.290 1.000 89.590 2.500 ;
      RECT 91.700 1.000 92.000 1.700 ;
      RECT 288.640 1.000 288.940 1.700 ;
      RECT 291.050 1.000 291.350 2.500 ;
      RECT 293.460 1.000 293.760 3.300 ;
      RECT 296.380 1.000 296.680 4.100 ;
      RECT 21.400 1.500 21.800 3.340 ;
      RECT 62.200 1.500 62.600 3.340 ;
      RECT 81.780 1.540 82.080 17.540 ;
      RECT 82.800 1.540 83.100 17.540 ;
      RECT 85.720 1.540 86.020 13.540 ;
      RECT 88.130 1.540 88.430 17.540 ;
      RECT 90.540 1.540 90.840 11.160 ;
      RECT 289.800 1.540 290.100 11.160 ;
      RECT 292.210 1.540 292.510 17.540 ;
      RECT 294.620 1.540 294.920 13.540 ;
      RECT 297.540 1.540 297.840 17.540 ;
      RECT 298.560 1.540 298.860 17.540 ;
      RECT 91.650 1.700 92.050 2.100 ;
      RECT 288.590 1.700 288.990 2.100 ;
      RECT 110.440 2.020 110.700 2.250 ;
      RECT 119.000 2.020 119.260 2.480 ;
      RECT 261.380 2.020 261.640 2.480 ;
      RECT 269.940 2.020 270.200 2.250 ;
      RECT 118.930 2.050 119.000 2.450 ;
      RECT 119.260 2.050 119.330 2.450 ;
      RECT 261.310 2.050 261.380 2.450 ;
      RECT 261.640 2.050 261.710 2.450 ;
      RECT 6.520 2.150 6.920 3.340 ;
      RECT 33.880 2.150 34.280 3.340 ;
      RECT 53.615 2.150 54.015 3.340 ;
      RECT 67.815 2.150 68.215 3.340 ;
      RECT 110.420 2.250 110.720 7.740 ;
      RECT 269.920 2.250 270.220 7.740 ;
      RECT 150.115 2.400 152.075 3.150 ;
      RECT 228.565 2.400 230.525 3.150 ;
      RECT 89.240 2.500 89.640 2.900 ;
      RECT 291.000 2.500 291.400 2.900 ;
      RECT 153.400 3.200 153.800 7.740 ;
      RECT 160.120 3.200 160.520 7.740 ;
      RECT 179.800 3.200 180.200 7.740 ;
      RECT 200.440 3.200 200.840 7.740 ;
      RECT 220.120 3.200 220.520 7.740 ;
      RECT 226.840 3.200 227.240 7.740 ;
      RECT 86.830 3.300 87.230 3.700 ;
      RECT 293.410 3.300 293.810 3.700 ;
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
      RECT 166.170 3.970 166.570 7.740 ;
      RECT 214.070 3.970 214.470 7.740 ;
      RECT 83.910 4.100 84.310 4.500 ;
      RECT 296.330 4.100 296.730 4.500 ;
      RECT 172.870 4.770 173.270 7.740 ;
      RECT 207.370 4.770 207.770 7.740 ;
      RECT 92.975 4.850 95.725 5.200 ;
      RECT 96.865 4.850 97.975 5.200 ;
      RECT 99.140 4.850 99.840 5.200 ;
      RECT 100.860 4.850 101.260 5.200 ;
      RECT 279.380 4.850 279.780 5.200 ;
      RECT 280.800 4.850 281.500 5.200 ;
      RECT 282.665 4.850 283.775 5.200 ;
      RECT 284.915 4.850 287.665 5.200 ;
      RECT 186.370 5.160 187.070 5.560 ;
      RECT 193.570 5.160 194.270 5.560 ;
      RECT 92.870 5.200 95.830 6.230 ;
      RECT 96.690 5.200 98.150 5.960 ;
      RECT 99.010 5.200 99.970 6.730 ;
      RECT 100.830 5.200 101.290 6.300 ;
      RECT 279.350 5.200 279.810 6.300 ;
      RECT 280.670 5.200 281.630 6.730 ;
      RECT 282.490 5.200 283.950 5.960 ;
      RECT 284.810 5.200 287.770 6.230 ;
      RECT 186.240 5.210 186.370 5.510 ;
      RECT 187.070 5.210 187.200 5.510 ;
      RECT 193.440 5.210 193.570 5.510 ;
      RECT 194.270 5.210 194.400 5.510 ;
      RECT 6.365 5.620 13.765 6.060 ;
      RECT 18.615 5.620 22.315 6.060 ;
      RECT 27.165 5.620 34.565 6.060 ;
      RECT 43.115 5.620 54.215 6.060 ;
      RECT 59.065 5.620 62.765 6.060 ;
      RECT 67.615 5.620 78.715 6.060 ;
      RECT 187.480 7.200 187.880 8.340 ;
      RECT 192.760 7.200 193.160 8.340 ;
      RECT 125.560 7.660 125.960 8.060 ;
      RECT 139.000 7.660 139.400 8.060 ;
      RECT 241.240 7.660 241.640 8.060 ;
      RECT 254.680 7.660 255.080 8.060 ;
      RECT 104.395 7.740 114.895 7.980 ;
      RECT 119.645 7.740 125.560 7.980 ;
      RECT 125.960 7.740 130.145 7.980 ;
      RECT 134.895 7.740 139.000 7.980 ;
      RECT 139.400 7.740 145.395 7.980 ;
      RECT 150.145 7.740 153.945 7.980 ;
      RECT 158.695 7.740 160.645 7.980 ;
      RECT 165.395 7.740 167.345 7.980 ;
      RECT 172.095 7.740 174.045 7.980 ;
      RECT 178.795 7.740 180.745 7.980 ;
      RECT 199.895 7.740 201.845 7.980 ;
      RECT 206.595 7.740 208.545 7.980 ;
      RECT 213.295 7.740 215.245 7.980 ;
      RECT 219.995 7.740 221.945 7.980 ;
      RECT 226.695 7.740 230.495 7.980 ;
      RECT 235.245 7.740 241.240 7.980 ;
      RECT 241.640 7.740 245.745 7.980 ;
      RECT 250.495 7.740 254.680 7.980 ;
      RECT 255.080 7.740 260.995 7.980 ;
      RECT 265.745 7.740 276.245 7.980 ;
      RECT 110.420 7.980 110.720 14.280 ;
      RECT 269.920 7.980 270.220 14.280 ;
      RECT 105.020 8.215 105.720 9.770 ;
      RECT 106.870 8.215 107.570 9.770 ;
      RECT 113.570 8.215 114.270 9.770 ;
      RECT 120.270 8.215 120.970 9.770 ;
      RECT 122.120 8.215 122.820 9.770 ;
      RECT 128.820 8.215 129.520 9.770 ;
      RECT 135.520 8.215 136.220 9.770 ;
      RECT 142.220 8.215 142.920 9.770 ;
      RECT 144.070 8.215 144.770 9.770 ;
      RECT 150.770 8.215 151.470 9.770 ;
      RECT 152.620 8.215 153.320 9.770 ;
      RECT 159.320 8.215 160.020 9.770 ;
      RECT 166.020 8.215 166.720 9.770 ;
      RECT 172.720 8.215 173.420 9.770 ;
      RECT 179.420 8.215 180.120 9.770 ;
      RECT 200.520 8.215 201.220 9.770 ;
      RECT 207.220 8.215 207.920 9.770 ;
      RECT 213.920 8.215 214.620 9.770 ;
      RECT 220.620 8.215 221.320 9.770 ;
      RECT 227.320 8.215 228.020 9.770 ;
      RECT 229.170 8.215 229.870 9.770 ;
      RECT 235.870 8.215 236.570 9.770 ;
      RECT 237.720 8.215 238.420 9.770 ;
      RECT 244.420 8.215 245.120 9.770 ;
      RECT 251.120 8.215 251.820 9.770 ;
      RECT 257.820 8.215 258.520 9.770 ;
      RECT 259.670 8.215 260.370 9.770 ;
      RECT 266.370 8.215 267.070 9.770 ;
      RECT 273.070 8.215 273.770 9.770 ;
      RECT 274.920 8.215 275.620 9.770 ;
      RECT 185.975 8.340 187.925 8.580 ;
      RECT 192.675 8.340 194.625 8.580 ;
      RECT 186.600 8.815 187.300 10.370 ;
      RECT 193.300 8.815 194.000 10.370 ;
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
      RECT 112.995 10.010 114.845 10.250 ;
      RECT 128.245 10.010 130.095 10.250 ;
      RECT 134.945 10.010 136.795 10.250 ;
      RECT 158.745 10.010 160.595 10.250 ;
      RECT 165.445 10.010 167.295 10.250 ;
      RECT 172.145 10.010 173.995 10.250 ;
      RECT 178.845 10.010 180.695 10.250 ;
      RECT 199.945 10.010 201.795 10.250 ;
      RECT 206.645 10.010 208.495 10.250 ;
      RECT 213.345 10.010 215.195 10.250 ;
      RECT 220.045 10.010 221.895 10.250 ;
      RECT 243.845 10.010 245.695 10.250 ;
      RECT 250.545 10.010 252.395 10.250 ;
      RECT 265.795 10.010 267.645 10.250 ;
      RECT 104.445 10.020 108.145 10.460 ;
      RECT 119.695 10.020 123.395 10.460 ;
      RECT 141.645 10.020 145.345 10.460 ;
      RECT 150.195 10.020 153.895 10.460 ;
      RECT 226.745 10.020 230.445 10.460 ;
      RECT 235.295 10.020 238.995 10.460 ;
      RECT 257.245 10.020 260.945 10.460 ;
      RECT 272.495 10.020 276.195 10.460 ;
      RECT 113.195 10.250 113.995 18.300 ;
      RECT 129.095 10.250 129.895 15.900 ;
      RECT 135.795 10.250 136.595 14.500 ;
      RECT 159.270 10.250 160.070 13.000 ;
      RECT 165.970 10.250 166.770 13.800 ;
      RECT 172.670 10.250 173.470 13.000 ;
      RECT 179.370 10.250 180.170 13.800 ;
      RECT 200.470 10.250 201.270 13.000 ;
      RECT 207.170 10.250 207.970 13.000 ;
      RECT 213.870 10.250 214.670 13.000 ;
      RECT 220.570 10.250 221.370 13.800 ;
      RECT 244.045 10.250 244.845 14.500 ;
      RECT 250.745 10.250 251.545 15.900 ;
      RECT 266.645 10.250 267.445 18.300 ;
      RECT 104.645 10.460 105.445 18.300 ;
      RECT 122.395 10.460 123.195 15.900 ;
      RECT 144.345 10.460 145.145 14.500 ;
      RECT 151.645 10.460 152.445 13.200 ;
      RECT 228.195 10.460 228.995 13.200 ;
      RECT 235.495 10.460 236.295 14.500 ;
      RECT 257.445 10.460 258.245 15.900 ;
      RECT 275.195 10.460 275.995 18.300 ;
      RECT 92.870 10.530 95.830 12.880 ;
      RECT 96.690 10.530 98.150 12.240 ;
      RECT 99.010 10.530 99.970 11.750 ;
      RECT 100.830 10.530 101.290 11.110 ;
      RECT 279.350 10.530 279.810 11.110 ;
      RECT 280.670 10.530 281.630 11.750 ;
      RECT 282.490 10.530 283.950 12.240 ;
      RECT 284.810 10.530 287.770 12.880 ;
      RECT 186.025 10.610 187.875 10.850 ;
      RECT 192.725 10.610 194.575 10.850 ;
      RECT 186.550 10.850 187.350 18.300 ;
      RECT 193.250 10.850 194.050 18.300 ;
      RECT 100.860 11.110 101.260 11.460 ;
      RECT 279.380 11.110 279.780 11.460 ;
      RECT 99.140 11.750 99.840 12.100 ;
      RECT 280.800 11.750 281.500 12.100 ;
      RECT 96.865 12.240 97.975 12.440 ;
      RECT 282.665 12.240 283.775 12.440 ;
      RECT 97.240 12.700 97.640 13.460 ;
      RECT 283.000 12.700 283.400 13.460 ;
      RECT 92.975 12.880 95.725 13.080 ;
      RECT 284.915 12.880 287.665 13.080 ;
      RECT 159.270 13.000 165.970 13.800 ;
      RECT 170.970 13.000 179.370 13.800 ;
      RECT 200.470 13.000 209.670 13.800 ;
      RECT 213.870 13.000 220.570 13.800 ;
      RECT 151.695 13.200 152.395 13.550 ;
      RECT 228.245 13.200 228.945 13.550 ;
      RECT 105.445 13.320 105.860 14.280 ;
      RECT 274.780 13.320 275.195 14.280 ;
      RECT 95.345 13.460 99.145 13.700 ;
      RECT 281.495 13.460 285.295 13.700 ;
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
      RECT 162.620 13.800 163.420 16.450 ;
      RECT 176.020 13.800 176.820 16.450 ;
      RECT 203.820 13.800 204.620 16.450 ;
      RECT 217.220 13.800 218.020 16.450 ;
      RECT 1.540 13.880 1.940 17.400 ;
      RECT 38.990 13.880 39.390 17.400 ;
      RECT 41.990 13.880 42.390 17.400 ;
      RECT 79.440 13.880 79.840 17.400 ;
      RECT 95.970 13.935 96.670 15.490 ;
      RECT 97.820 13.935 98.520 15.490 ;
      RECT 282.120 13.935 282.820 15.490 ;
      RECT 283.970 13.935 284.670 15.490 ;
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
      RECT 135.845 14.500 136.545 14.850 ;
      RECT 144.395 14.500 145.095 14.850 ;
      RECT 235.545 14.500 236.245 14.850 ;
      RECT 244.095 14.500 244.795 14.850 ;
      RECT 95.395 15.740 99.095 16.180 ;
      RECT 281.545 15.740 285.245 16.180 ;
      RECT 122.445 15.900 123.145 16.250 ;
      RECT 129.145 15.900 129.845 16.250 ;
      RECT 250.795 15.900 251.495 16.250 ;
      RECT 257.495 15.900 258.195 16.250 ;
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
      RECT 161.540 16.450 164.500 16.750 ;
      RECT 174.940 16.450 177.900 16.750 ;
      RECT 202.740 16.450 205.700 16.750 ;
      RECT 216.140 16.450 219.100 16.750 ;
      RECT 9.630 17.700 11.970 17.750 ;
      RECT 28.960 17.700 31.300 17.750 ;
      RECT 50.080 17.700 52.420 17.750 ;
      RECT 69.410 17.700 71.750 17.750 ;
      RECT 9.320 17.750 12.280 18.050 ;
      RECT 28.650 17.750 31.610 18.050 ;
      RECT 49.770 17.750 52.730 18.050 ;
      RECT 69.100 17.750 72.060 18.050 ;
      RECT 161.850 17.880 164.190 17.930 ;
      RECT 175.250 17.880 177.590 17.930 ;
      RECT 203.050 17.880 205.390 17.930 ;
      RECT 216.450 17.880 218.790 17.930 ;
      RECT 161.540 17.930 164.500 18.230 ;
      RECT 174.940 17.930 177.900 18.230 ;
      RECT 202.740 17.930 205.700 18.230 ;
      RECT 216.140 17.930 219.100 18.230 ;
      RECT 9.630 18.050 11.970 18.100 ;
      RECT 28.960 18.050 31.300 18.100 ;
      RECT 50.080 18.050 52.420 18.100 ;
      RECT 69.410 18.050 71.750 18.100 ;
      RECT 161.850 18.230 164.190 18.280 ;
      RECT 175.250 18.230 177.590 18.280 ;
      RECT 203.050 18.230 205.390 18.280 ;
      RECT 216.450 18.230 218.790 18.280 ;
      RECT 15.810 18.300 16.510 18.650 ;
      RECT 24.420 18.300 25.120 18.650 ;
      RECT 56.260 18.300 56.960 18.650 ;
      RECT 64.870 18.300 65.570 18.650 ;
      RECT 104.695 18.300 105.395 18.650 ;
      RECT 113.245 18.300 113.945 18.650 ;
      RECT 186.600 18.300 187.300 18.650 ;
      RECT 193.300 18.300 194.000 18.650 ;
      RECT 266.695 18.300 267.395 18.650 ;
      RECT 275.245 18.300 275.945 18.650 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 299.040 1.200 ;
      RECT 118.930 1.200 119.330 2.450 ;
      RECT 261.310 1.200 261.710 2.450 ;
      RECT 21.400 1.500 62.600 1.900 ;
      RECT 91.650 1.700 101.040 2.100 ;
      RECT 279.120 1.700 288.990 2.100 ;
      RECT 6.520 2.150 6.920 2.550 ;
      RECT 33.880 2.150 34.280 2.550 ;
      RECT 53.615 2.150 54.015 2.550 ;
      RECT 67.815 2.150 68.215 2.550 ;
      RECT 150.395 2.350 151.795 2.400 ;
      RECT 228.845 2.350 230.245 2.400 ;
      RECT 150.335 2.400 151.855 3.100 ;
      RECT 228.785 2.400 230.305 3.100 ;
      RECT 89.240 2.500 101.040 2.900 ;
      RECT 279.120 2.500 291.400 2.900 ;
      RECT 150.395 3.100 151.795 8.215 ;
      RECT 228.845 3.100 230.245 8.215 ;
      RECT 153.400 3.200 153.800 3.600 ;
      RECT 160.120 3.200 160.520 3.600 ;
      RECT 179.800 3.200 180.200 3.600 ;
      RECT 200.440 3.200 200.840 3.600 ;
      RECT 220.120 3.200 220.520 3.600 ;
      RECT 226.840 3.200 227.240 3.600 ;
      RECT 86.830 3.300 101.040 3.700 ;
      RECT 279.120 3.300 293.810 3.700 ;
      RECT 6.365 3.815 13.765 5.370 ;
      RECT 18.615 3.815 22.315 5.370 ;
      RECT 27.165 3.815 34.565 5.370 ;
      RECT 43.115 3.815 54.215 5.370 ;
      RECT 59.065 3.815 62.765 5.370 ;
      RECT 67.615 3.815 78.715 5.370 ;
      RECT 166.170 3.970 171.570 4.370 ;
      RECT 209.070 3.970 214.470 4.370 ;
      RECT 83.910 4.100 101.040 4.500 ;
      RECT 279.120 4.100 296.730 4.500 ;
      RECT 164.470 4.770 173.270 5.170 ;
      RECT 207.370 4.770 216.170 5.170 ;
      RECT 92.850 4.800 101.310 5.600 ;
      RECT 279.330 4.800 287.790 5.600 ;
      RECT 186.370 5.160 187.070 5.560 ;
      RECT 193.570 5.160 194.270 5.560 ;
      RECT 12.785 5.370 13.585 5.610 ;
      RECT 27.345 5.370 28.145 6.300 ;
      RECT 53.235 5.370 54.035 5.610 ;
      RECT 67.795 5.370 68.595 6.300 ;
      RECT 186.420 5.560 187.020 6.200 ;
      RECT 193.620 5.560 194.220 6.200 ;
      RECT 12.785 5.610 27.345 6.300 ;
      RECT 53.235 5.610 67.795 6.300 ;
      RECT 3.715 5.640 7.520 6.040 ;
      RECT 33.410 5.640 37.215 6.040 ;
      RECT 44.165 5.640 45.765 14.115 ;
      RECT 76.065 5.640 77.665 14.115 ;
      RECT 3.715 6.040 6.965 7.240 ;
      RECT 33.965 6.040 37.215 7.240 ;
      RECT 186.420 6.200 186.520 7.600 ;
      RECT 186.920 6.200 187.020 10.370 ;
      RECT 193.620 6.200 193.720 7.600 ;
      RECT 194.120 6.200 194.220 8.815 ;
      RECT 187.480 7.200 187.880 7.600 ;
      RECT 192.760 7.200 193.160 7.600 ;
      RECT 3.715 7.240 5.315 14.115 ;
      RECT 35.615 7.240 37.215 14.115 ;
      RECT 186.420 7.600 186.920 10.370 ;
      RECT 193.620 7.600 194.120 8.815 ;
      RECT 125.560 7.660 125.960 8.060 ;
      RECT 139.000 7.660 139.400 8.060 ;
      RECT 241.240 7.660 241.640 8.060 ;
      RECT 254.680 7.660 255.080 8.060 ;
      RECT 104.445 8.215 108.145 9.770 ;
      RECT 112.995 8.215 114.845 9.770 ;
      RECT 119.695 8.215 123.395 9.770 ;
      RECT 128.245 8.215 130.095 8.600 ;
      RECT 134.945 8.215 136.795 9.770 ;
      RECT 141.645 8.215 145.345 9.770 ;
      RECT 150.195 8.215 153.895 9.770 ;
      RECT 158.745 8.215 160.595 9.770 ;
      RECT 165.445 8.215 167.295 9.770 ;
      RECT 172.145 8.215 173.995 9.770 ;
      RECT 178.845 8.215 180.695 9.770 ;
      RECT 199.945 8.215 201.795 9.770 ;
      RECT 206.645 8.215 208.495 9.770 ;
      RECT 213.345 8.215 215.195 9.770 ;
      RECT 220.045 8.215 221.895 9.770 ;
      RECT 226.745 8.215 230.445 9.770 ;
      RECT 235.295 8.215 238.995 9.770 ;
      RECT 243.845 8.215 245.695 8.600 ;
      RECT 250.545 8.215 252.395 9.770 ;
      RECT 257.245 8.215 260.945 9.770 ;
      RECT 265.795 8.215 267.645 9.770 ;
      RECT 272.495 8.215 276.195 9.770 ;
      RECT 128.245 8.600 134.945 9.400 ;
      RECT 243.845 8.600 250.545 9.400 ;
      RECT 186.025 8.815 186.420 10.370 ;
      RECT 187.020 8.815 187.875 10.370 ;
      RECT 192.725 8.815 194.575 10.370 ;
      RECT 19.160 9.170 19.860 10.690 ;
      RECT 21.440 9.170 22.140 10.690 ;
      RECT 59.610 9.170 60.310 10.690 ;
      RECT 61.890 9.170 62.590 10.690 ;
      RECT 128.245 9.400 130.095 9.770 ;
      RECT 243.845 9.400 245.695 9.770 ;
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
      RECT 90.490 9.640 90.890 11.160 ;
      RECT 289.750 9.640 290.150 11.160 ;
      RECT 88.080 10.280 88.480 11.800 ;
      RECT 292.160 10.280 292.560 11.800 ;
      RECT 90.890 10.760 100.860 11.160 ;
      RECT 100.860 10.760 101.260 11.460 ;
      RECT 279.380 10.760 279.780 11.460 ;
      RECT 279.780 10.760 289.750 11.160 ;
      RECT 85.670 10.920 86.070 12.440 ;
      RECT 294.570 10.920 294.970 12.440 ;
      RECT 88.480 11.400 99.140 11.800 ;
      RECT 99.140 11.400 99.840 12.100 ;
      RECT 280.800 11.400 281.500 12.100 ;
      RECT 281.500 11.400 292.160 11.800 ;
      RECT 81.730 11.560 83.150 13.080 ;
      RECT 297.490 11.560 298.910 13.080 ;
      RECT 86.070 12.040 97.975 12.440 ;
      RECT 282.665 12.040 294.570 12.440 ;
      RECT 83.150 12.680 95.725 13.080 ;
      RECT 284.915 12.680 297.490 13.080 ;
      RECT 97.240 12.700 97.640 13.100 ;
      RECT 283.000 12.700 283.400 13.100 ;
      RECT 119.895 12.800 152.445 13.600 ;
      RECT 228.195 12.800 260.745 13.600 ;
      RECT 163.000 13.200 163.400 13.600 ;
      RECT 164.470 13.200 164.870 13.600 ;
      RECT 171.170 13.200 171.570 13.600 ;
      RECT 176.440 13.200 176.840 13.600 ;
      RECT 203.800 13.200 204.200 13.600 ;
      RECT 209.070 13.200 209.470 13.600 ;
      RECT 215.770 13.200 216.170 13.600 ;
      RECT 217.240 13.200 217.640 13.600 ;
      RECT 95.395 13.935 99.095 15.490 ;
      RECT 281.545 13.935 285.245 15.490 ;
      RECT 113.520 14.100 136.595 14.900 ;
      RECT 144.345 14.100 180.170 14.900 ;
      RECT 200.470 14.100 236.295 14.900 ;
      RECT 244.045 14.100 267.120 14.900 ;
      RECT 2.665 14.115 6.365 15.670 ;
      RECT 15.235 14.115 17.085 15.670 ;
      RECT 23.845 14.115 25.695 15.670 ;
      RECT 34.565 14.115 38.265 15.670 ;
      RECT 43.115 14.115 46.815 15.670 ;
      RECT 55.685 14.115 57.535 15.670 ;
      RECT 64.295 14.115 66.145 15.670 ;
      RECT 75.015 14.115 78.715 15.670 ;
      RECT 105.895 15.500 123.195 16.300 ;
      RECT 129.095 15.500 173.470 16.300 ;
      RECT 207.170 15.500 251.545 16.300 ;
      RECT 257.445 15.500 274.745 16.300 ;
      RECT 97.240 15.760 97.640 16.160 ;
      RECT 283.000 15.760 283.400 16.160 ;
      RECT 1.540 17.000 1.940 17.400 ;
      RECT 38.990 17.000 39.390 17.400 ;
      RECT 41.990 17.000 42.390 17.400 ;
      RECT 79.440 17.000 79.840 17.400 ;
      RECT 0.000 17.700 299.040 18.900 ;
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
      RECT 71.045 0.000 299.040 1.200 ;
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
      RECT 101.080 1.700 101.480 2.100 ;
      RECT 279.160 1.700 279.560 2.100 ;
      RECT 153.360 2.000 153.840 3.700 ;
      RECT 160.080 2.000 160.560 3.700 ;
      RECT 179.760 2.000 180.240 3.700 ;
      RECT 200.400 2.000 200.880 3.700 ;
      RECT 220.080 2.000 220.560 3.700 ;
      RECT 226.800 2.000 227.280 3.700 ;
      RECT 53.615 2.150 54.015 11.700 ;
      RECT 67.815 2.150 68.215 13.100 ;
      RECT 101.080 2.500 101.480 2.900 ;
      RECT 279.160 2.500 279.560 2.900 ;
      RECT 101.080 3.300 101.480 3.700 ;
      RECT 279.160 3.300 279.560 3.700 ;
      RECT 171.170 3.970 171.570 13.600 ;
      RECT 209.070 3.970 209.470 13.600 ;
      RECT 21.010 4.045 21.440 5.155 ;
      RECT 21.440 4.045 22.120 4.600 ;
      RECT 61.460 4.045 61.890 5.155 ;
      RECT 61.890 4.045 62.570 4.600 ;
      RECT 101.080 4.100 101.480 4.500 ;
      RECT 279.160 4.100 279.560 4.500 ;
      RECT 21.440 4.600 22.140 10.690 ;
      RECT 61.890 4.600 62.590 10.690 ;
      RECT 164.470 4.770 164.870 13.600 ;
      RECT 215.770 4.770 216.170 13.600 ;
      RECT 95.725 4.850 96.425 15.060 ;
      RECT 284.215 4.850 284.915 15.060 ;
      RECT 21.165 5.155 21.440 9.930 ;
      RECT 61.615 5.155 61.890 9.930 ;
      RECT 95.675 5.200 95.725 14.710 ;
      RECT 96.425 5.200 96.475 14.710 ;
      RECT 284.165 5.200 284.215 14.710 ;
      RECT 284.915 5.200 284.965 14.710 ;
      RECT 187.440 6.200 187.920 7.600 ;
      RECT 192.720 6.200 193.200 7.600 ;
      RECT 125.560 7.660 125.960 8.060 ;
      RECT 139.000 7.660 139.400 8.060 ;
      RECT 241.240 7.660 241.640 8.060 ;
      RECT 254.680 7.660 255.080 8.060 ;
      RECT 105.945 8.445 106.645 9.000 ;
      RECT 113.570 8.445 114.270 9.000 ;
      RECT 119.945 8.445 120.645 9.000 ;
      RECT 128.820 8.445 129.520 9.000 ;
      RECT 141.895 8.445 142.595 9.000 ;
      RECT 159.320 8.445 160.020 9.000 ;
      RECT 166.020 8.445 166.720 9.000 ;
      RECT 172.720 8.445 173.420 9.000 ;
      RECT 179.420 8.445 180.120 9.000 ;
      RECT 200.520 8.445 201.220 9.000 ;
      RECT 207.220 8.445 207.920 9.000 ;
      RECT 213.920 8.445 214.620 9.000 ;
      RECT 220.620 8.445 221.320 9.000 ;
      RECT 238.045 8.445 238.745 9.000 ;
      RECT 251.120 8.445 251.820 9.000 ;
      RECT 259.995 8.445 260.695 9.000 ;
      RECT 266.370 8.445 267.070 9.000 ;
      RECT 273.995 8.445 274.695 9.000 ;
      RECT 105.895 9.000 106.695 15.900 ;
      RECT 113.520 9.000 114.320 14.500 ;
      RECT 119.895 9.000 120.695 13.200 ;
      RECT 128.770 9.000 129.570 14.000 ;
      RECT 141.845 9.000 142.645 13.200 ;
      RECT 159.270 9.000 160.070 14.500 ;
      RECT 165.970 9.000 166.770 15.900 ;
      RECT 172.670 9.000 173.470 15.900 ;
      RECT 179.370 9.000 180.170 14.500 ;
      RECT 200.470 9.000 201.270 14.500 ;
      RECT 207.170 9.000 207.970 15.900 ;
      RECT 213.870 9.000 214.670 15.900 ;
      RECT 220.570 9.000 221.370 14.500 ;
      RECT 237.995 9.000 238.795 13.200 ;
      RECT 251.070 9.000 251.870 14.000 ;
      RECT 259.945 9.000 260.745 13.200 ;
      RECT 266.320 9.000 267.120 14.500 ;
      RECT 273.945 9.000 274.745 15.900 ;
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
      RECT 97.240 12.700 97.640 13.100 ;
      RECT 283.000 12.700 283.400 13.100 ;
      RECT 119.945 13.200 120.645 13.550 ;
      RECT 141.895 13.200 142.595 13.550 ;
      RECT 163.000 13.200 163.400 13.600 ;
      RECT 176.440 13.200 176.840 13.600 ;
      RECT 203.800 13.200 204.200 13.600 ;
      RECT 217.240 13.200 217.640 13.600 ;
      RECT 238.045 13.200 238.745 13.550 ;
      RECT 259.995 13.200 260.695 13.550 ;
      RECT 128.880 14.000 129.360 15.000 ;
      RECT 251.280 14.000 251.760 15.000 ;
      RECT 113.570 14.500 114.270 14.850 ;
      RECT 159.320 14.500 160.020 14.850 ;
      RECT 179.420 14.500 180.120 14.850 ;
      RECT 200.520 14.500 201.220 14.850 ;
      RECT 220.620 14.500 221.320 14.850 ;
      RECT 266.370 14.500 267.070 14.850 ;
      RECT 97.240 15.760 97.640 16.160 ;
      RECT 283.000 15.760 283.400 16.160 ;
      RECT 105.945 15.900 106.645 16.250 ;
      RECT 166.020 15.900 166.720 16.250 ;
      RECT 172.720 15.900 173.420 16.250 ;
      RECT 207.220 15.900 207.920 16.250 ;
      RECT 213.920 15.900 214.620 16.250 ;
      RECT 273.995 15.900 274.695 16.250 ;
      RECT 1.540 17.000 60.720 17.400 ;
      RECT 61.200 17.000 79.840 17.400 ;
      RECT 0.000 17.700 179.800 18.900 ;
      RECT 225.820 17.700 299.040 18.900 ;
      RECT 181.230 17.745 184.390 18.855 ;
      RECT 189.230 17.745 192.390 18.855 ;
      RECT 197.230 17.745 200.390 18.855 ;
      RECT 205.230 17.745 208.390 18.855 ;
      RECT 213.230 17.745 216.390 18.855 ;
      RECT 221.230 17.745 224.390 18.855 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 299.040 1.200 ;
      RECT 62.200 1.575 62.600 5.300 ;
      RECT 101.080 1.700 101.480 2.100 ;
      RECT 279.160 1.700 279.560 2.100 ;
      RECT 101.080 2.500 101.480 2.900 ;
      RECT 279.160 2.500 279.560 2.900 ;
      RECT 153.400 2.650 153.800 5.300 ;
      RECT 160.120 2.650 160.520 11.100 ;
      RECT 179.800 2.650 180.200 16.600 ;
      RECT 200.440 2.650 200.840 9.500 ;
      RECT 220.120 2.650 220.520 15.000 ;
      RECT 226.840 2.650 227.240 5.300 ;
      RECT 101.080 3.300 101.480 3.700 ;
      RECT 279.160 3.300 279.560 3.700 ;
      RECT 101.080 4.100 101.480 4.500 ;
      RECT 279.160 4.100 279.560 4.500 ;
      RECT 97.240 4.900 97.640 13.100 ;
      RECT 283.000 4.900 283.400 13.100 ;
      RECT 187.480 6.700 187.880 16.600 ;
      RECT 192.760 6.700 193.160 11.100 ;
      RECT 65.080 7.200 65.480 10.900 ;
      RECT 139.000 7.200 139.400 8.060 ;
      RECT 254.680 7.200 255.080 8.060 ;
      RECT 125.560 7.660 125.960 13.000 ;
      RECT 241.240 7.660 241.640 13.000 ;
      RECT 163.000 9.100 163.400 13.600 ;
      RECT 56.440 10.500 56.840 13.000 ;
      RECT 217.240 10.700 217.640 13.600 ;
      RECT 176.440 13.200 176.840 15.000 ;
      RECT 203.800 13.200 204.200 16.600 ;
      RECT 97.240 14.300 97.640 16.160 ;
      RECT 97.640 14.300 129.320 14.700 ;
      RECT 251.320 14.300 283.000 14.700 ;
      RECT 283.000 14.300 283.400 16.160 ;
      RECT 0.000 17.700 179.800 18.900 ;
      RECT 225.820 17.700 299.040 18.900 ;
      RECT 181.230 17.745 184.390 18.855 ;
      RECT 189.230 17.745 192.390 18.855 ;
      RECT 197.230 17.745 200.390 18.855 ;
      RECT 205.230 17.745 208.390 18.855 ;
      RECT 213.230 17.745 216.390 18.855 ;
      RECT 221.230 17.745 224.390 18.855 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 299.040 1.200 ;
      RECT 101.080 1.700 279.560 2.100 ;
      RECT 101.080 2.500 279.560 2.900 ;
      RECT 101.080 3.300 279.560 3.700 ;
      RECT 101.080 4.100 279.560 4.500 ;
      RECT 62.200 4.900 283.400 5.300 ;
      RECT 65.080 7.200 258.040 7.600 ;
      RECT 163.000 9.100 209.880 9.500 ;
      RECT 160.120 10.700 217.640 11.100 ;
      RECT 56.440 12.600 241.640 13.000 ;
      RECT 176.440 14.600 220.520 15.000 ;
      RECT 179.800 16.200 225.820 16.600 ;
      RECT 0.000 17.700 179.800 18.900 ;
      RECT 225.820 17.700 299.040 18.900 ;
      RECT 181.230 17.745 184.390 18.855 ;
      RECT 189.230 17.745 192.390 18.855 ;
      RECT 197.230 17.745 200.390 18.855 ;
      RECT 205.230 17.745 208.390 18.855 ;
      RECT 213.230 17.745 216.390 18.855 ;
      RECT 221.230 17.745 224.390 18.855 ;
  END
END ph_divider_hlo

END LIBRARY
