VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_divider_hlo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_divider_hlo 0 0 ;
  SIZE 304.800 BY 18.900 ;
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
        RECT 0.000 17.260 304.800 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 304.800 1.640 ;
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
        RECT 196.600 6.200 197.000 7.600 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 189.400 6.200 189.800 7.600 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 81.780 0.090 83.610 0.890 ;
      RECT 85.210 0.090 86.530 0.890 ;
      RECT 88.130 0.090 88.940 0.890 ;
      RECT 90.540 0.090 91.350 0.890 ;
      RECT 295.050 0.090 295.860 0.890 ;
      RECT 297.460 0.090 298.270 0.890 ;
      RECT 299.870 0.090 301.190 0.890 ;
      RECT 302.790 0.090 304.620 0.890 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 40.140 0.180 40.640 0.780 ;
      RECT 60.140 0.180 60.640 0.780 ;
      RECT 79.940 0.180 80.440 0.780 ;
      RECT 94.120 0.180 94.620 0.780 ;
      RECT 97.120 0.180 97.620 0.780 ;
      RECT 100.120 0.180 100.620 0.780 ;
      RECT 106.260 0.180 106.760 0.780 ;
      RECT 121.600 0.180 122.100 0.780 ;
      RECT 141.600 0.180 142.100 0.780 ;
      RECT 166.600 0.180 167.100 0.780 ;
      RECT 184.600 0.180 185.100 0.780 ;
      RECT 186.980 0.180 187.480 0.780 ;
      RECT 192.880 0.180 193.380 0.780 ;
      RECT 198.900 0.180 199.400 0.780 ;
      RECT 201.300 0.180 201.800 0.780 ;
      RECT 219.300 0.180 219.800 0.780 ;
      RECT 244.300 0.180 244.800 0.780 ;
      RECT 264.300 0.180 264.800 0.780 ;
      RECT 279.640 0.180 280.140 0.780 ;
      RECT 285.780 0.180 286.280 0.780 ;
      RECT 288.780 0.180 289.280 0.780 ;
      RECT 291.780 0.180 292.280 0.780 ;
      RECT 162.915 0.520 164.435 0.570 ;
      RECT 189.250 0.520 189.950 0.920 ;
      RECT 196.450 0.520 197.150 0.920 ;
      RECT 221.965 0.520 223.485 0.570 ;
      RECT 162.695 0.570 164.655 0.870 ;
      RECT 189.120 0.570 189.250 0.870 ;
      RECT 189.950 0.570 190.080 0.870 ;
      RECT 196.320 0.570 196.450 0.870 ;
      RECT 197.150 0.570 197.280 0.870 ;
      RECT 221.745 0.570 223.705 0.870 ;
      RECT 162.915 0.870 164.435 0.920 ;
      RECT 221.965 0.870 223.485 0.920 ;
      RECT 82.290 0.890 82.590 17.540 ;
      RECT 83.310 0.890 83.610 17.540 ;
      RECT 85.210 0.890 85.510 13.540 ;
      RECT 86.230 0.890 86.530 13.540 ;
      RECT 88.640 0.890 88.940 17.540 ;
      RECT 91.050 0.890 91.350 9.540 ;
      RECT 295.050 0.890 295.350 9.540 ;
      RECT 297.460 0.890 297.760 17.540 ;
      RECT 299.870 0.890 300.170 13.540 ;
      RECT 300.890 0.890 301.190 13.540 ;
      RECT 302.790 0.890 303.090 17.540 ;
      RECT 303.810 0.890 304.110 17.540 ;
      RECT 83.960 1.000 84.260 4.100 ;
      RECT 86.880 1.000 87.180 3.300 ;
      RECT 89.290 1.000 89.590 2.500 ;
      RECT 91.700 1.000 92.000 1.700 ;
      RECT 294.400 1.000 294.700 1.700 ;
      RECT 296.810 1.000 297.110 2.500 ;
      RECT 299.220 1.000 299.520 3.300 ;
      RECT 302.140 1.000 302.440 4.100 ;
      RECT 103.200 1.270 103.600 1.340 ;
      RECT 282.800 1.270 283.200 1.340 ;
      RECT 103.170 1.340 103.630 1.600 ;
      RECT 282.770 1.340 283.230 1.600 ;
      RECT 21.400 1.500 21.800 3.340 ;
      RECT 62.200 1.500 62.600 3.340 ;
      RECT 81.780 1.540 82.080 17.540 ;
      RECT 82.800 1.540 83.100 17.540 ;
      RECT 85.720 1.540 86.020 13.540 ;
      RECT 88.130 1.540 88.430 17.540 ;
      RECT 90.540 1.540 90.840 11.250 ;
      RECT 295.560 1.540 295.860 11.250 ;
      RECT 297.970 1.540 298.270 17.540 ;
      RECT 300.380 1.540 300.680 13.540 ;
      RECT 303.300 1.540 303.600 17.540 ;
      RECT 304.320 1.540 304.620 17.540 ;
      RECT 103.200 1.600 103.600 1.670 ;
      RECT 282.800 1.600 283.200 1.670 ;
      RECT 91.650 1.700 92.050 2.100 ;
      RECT 294.350 1.700 294.750 2.100 ;
      RECT 115.000 2.050 115.400 7.740 ;
      RECT 271.000 2.050 271.400 7.740 ;
      RECT 6.520 2.150 6.920 3.340 ;
      RECT 33.880 2.150 34.280 3.340 ;
      RECT 53.615 2.150 54.015 3.340 ;
      RECT 67.815 2.150 68.215 3.340 ;
      RECT 162.695 2.400 164.655 3.150 ;
      RECT 221.745 2.400 223.705 3.150 ;
      RECT 89.240 2.500 89.640 2.900 ;
      RECT 296.760 2.500 297.160 2.900 ;
      RECT 121.720 2.800 122.120 7.740 ;
      RECT 264.280 2.800 264.680 7.740 ;
      RECT 128.440 3.200 128.840 7.740 ;
      RECT 148.600 3.200 149.000 7.740 ;
      RECT 157.240 3.200 157.640 7.740 ;
      RECT 165.880 3.200 166.280 7.740 ;
      RECT 174.520 3.200 174.920 7.740 ;
      RECT 211.480 3.200 211.880 7.740 ;
      RECT 220.120 3.200 220.520 7.740 ;
      RECT 228.760 3.200 229.160 7.740 ;
      RECT 237.400 3.200 237.800 7.740 ;
      RECT 257.560 3.200 257.960 7.740 ;
      RECT 86.830 3.300 87.230 3.700 ;
      RECT 299.170 3.300 299.570 3.700 ;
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
      RECT 134.850 3.970 135.250 7.740 ;
      RECT 251.150 3.970 251.550 7.740 ;
      RECT 104.400 4.000 104.800 11.350 ;
      RECT 182.680 4.000 183.080 7.740 ;
      RECT 203.320 4.000 203.720 7.740 ;
      RECT 281.600 4.000 282.000 11.350 ;
      RECT 83.910 4.100 84.310 4.500 ;
      RECT 302.090 4.100 302.490 4.500 ;
      RECT 141.550 4.770 141.950 7.740 ;
      RECT 244.450 4.770 244.850 7.740 ;
      RECT 92.975 4.850 95.725 5.200 ;
      RECT 96.865 4.850 97.975 5.200 ;
      RECT 99.140 4.850 99.840 5.200 ;
      RECT 100.860 4.850 101.260 5.200 ;
      RECT 285.140 4.850 285.540 5.200 ;
      RECT 286.560 4.850 287.260 5.200 ;
      RECT 288.425 4.850 289.535 5.200 ;
      RECT 290.675 4.850 293.425 5.200 ;
      RECT 189.250 5.160 189.950 5.560 ;
      RECT 196.450 5.160 197.150 5.560 ;
      RECT 92.870 5.200 95.830 6.230 ;
      RECT 96.690 5.200 98.150 5.960 ;
      RECT 99.010 5.200 99.970 6.730 ;
      RECT 100.830 5.200 101.290 6.300 ;
      RECT 285.110 5.200 285.570 6.300 ;
      RECT 286.430 5.200 287.390 6.730 ;
      RECT 288.250 5.200 289.710 5.960 ;
      RECT 290.570 5.200 293.530 6.230 ;
      RECT 189.120 5.210 189.250 5.510 ;
      RECT 189.950 5.210 190.080 5.510 ;
      RECT 196.320 5.210 196.450 5.510 ;
      RECT 197.150 5.210 197.280 5.510 ;
      RECT 6.365 5.620 13.765 6.060 ;
      RECT 18.615 5.620 22.315 6.060 ;
      RECT 27.165 5.620 34.565 6.060 ;
      RECT 43.115 5.620 54.215 6.060 ;
      RECT 59.065 5.620 62.765 6.060 ;
      RECT 67.615 5.620 78.715 6.060 ;
      RECT 190.360 7.200 190.760 8.340 ;
      RECT 195.640 7.200 196.040 8.340 ;
      RECT 104.800 7.740 109.225 7.980 ;
      RECT 113.975 7.740 115.925 7.980 ;
      RECT 120.675 7.740 122.625 7.980 ;
      RECT 127.375 7.740 129.325 7.980 ;
      RECT 134.075 7.740 136.025 7.980 ;
      RECT 140.775 7.740 142.725 7.980 ;
      RECT 147.475 7.740 149.425 7.980 ;
      RECT 154.175 7.740 157.975 7.980 ;
      RECT 162.725 7.740 166.525 7.980 ;
      RECT 171.275 7.740 175.075 7.980 ;
      RECT 179.825 7.740 183.625 7.980 ;
      RECT 202.775 7.740 206.575 7.980 ;
      RECT 211.325 7.740 215.125 7.980 ;
      RECT 219.875 7.740 223.675 7.980 ;
      RECT 228.425 7.740 232.225 7.980 ;
      RECT 236.975 7.740 238.925 7.980 ;
      RECT 243.675 7.740 245.625 7.980 ;
      RECT 250.375 7.740 252.325 7.980 ;
      RECT 257.075 7.740 259.025 7.980 ;
      RECT 263.775 7.740 265.725 7.980 ;
      RECT 270.475 7.740 272.425 7.980 ;
      RECT 277.175 7.740 281.600 7.980 ;
      RECT 107.900 8.215 108.600 9.770 ;
      RECT 114.600 8.215 115.300 9.770 ;
      RECT 121.300 8.215 122.000 9.770 ;
      RECT 128.000 8.215 128.700 9.770 ;
      RECT 134.700 8.215 135.400 9.770 ;
      RECT 141.400 8.215 142.100 9.770 ;
      RECT 148.100 8.215 148.800 9.770 ;
      RECT 154.800 8.215 155.500 9.770 ;
      RECT 156.650 8.215 157.350 9.770 ;
      RECT 163.350 8.215 164.050 9.770 ;
      RECT 165.200 8.215 165.900 9.770 ;
      RECT 171.900 8.215 172.600 9.770 ;
      RECT 173.750 8.215 174.450 9.770 ;
      RECT 180.450 8.215 181.150 9.770 ;
      RECT 182.300 8.215 183.000 9.770 ;
      RECT 203.400 8.215 204.100 9.770 ;
      RECT 205.250 8.215 205.950 9.770 ;
      RECT 211.950 8.215 212.650 9.770 ;
      RECT 213.800 8.215 214.500 9.770 ;
      RECT 220.500 8.215 221.200 9.770 ;
      RECT 222.350 8.215 223.050 9.770 ;
      RECT 229.050 8.215 229.750 9.770 ;
      RECT 230.900 8.215 231.600 9.770 ;
      RECT 237.600 8.215 238.300 9.770 ;
      RECT 244.300 8.215 245.000 9.770 ;
      RECT 251.000 8.215 251.700 9.770 ;
      RECT 257.700 8.215 258.400 9.770 ;
      RECT 264.400 8.215 265.100 9.770 ;
      RECT 271.100 8.215 271.800 9.770 ;
      RECT 277.800 8.215 278.500 9.770 ;
      RECT 188.855 8.340 190.805 8.580 ;
      RECT 195.555 8.340 197.505 8.580 ;
      RECT 189.480 8.815 190.180 10.370 ;
      RECT 196.180 8.815 196.880 10.370 ;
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
      RECT 103.170 9.900 103.630 10.160 ;
      RECT 282.770 9.900 283.230 10.160 ;
      RECT 107.325 10.010 109.175 10.250 ;
      RECT 114.025 10.010 115.875 10.250 ;
      RECT 120.725 10.010 122.575 10.250 ;
      RECT 127.425 10.010 129.275 10.250 ;
      RECT 134.125 10.010 135.975 10.250 ;
      RECT 140.825 10.010 142.675 10.250 ;
      RECT 147.525 10.010 149.375 10.250 ;
      RECT 237.025 10.010 238.875 10.250 ;
      RECT 243.725 10.010 245.575 10.250 ;
      RECT 250.425 10.010 252.275 10.250 ;
      RECT 257.125 10.010 258.975 10.250 ;
      RECT 263.825 10.010 265.675 10.250 ;
      RECT 270.525 10.010 272.375 10.250 ;
      RECT 277.225 10.010 279.075 10.250 ;
      RECT 154.225 10.020 157.925 10.460 ;
      RECT 162.775 10.020 166.475 10.460 ;
      RECT 171.325 10.020 175.025 10.460 ;
      RECT 179.875 10.020 183.575 10.460 ;
      RECT 202.825 10.020 206.525 10.460 ;
      RECT 211.375 10.020 215.075 10.460 ;
      RECT 219.925 10.020 223.625 10.460 ;
      RECT 228.475 10.020 232.175 10.460 ;
      RECT 103.200 10.160 103.600 11.350 ;
      RECT 282.800 10.160 283.200 12.940 ;
      RECT 107.525 10.250 108.325 18.300 ;
      RECT 114.225 10.250 115.025 15.600 ;
      RECT 121.575 10.250 122.375 15.600 ;
      RECT 127.950 10.250 128.750 13.000 ;
      RECT 134.650 10.250 135.450 13.800 ;
      RECT 141.350 10.250 142.150 13.000 ;
      RECT 148.050 10.250 148.850 13.800 ;
      RECT 237.550 10.250 238.350 13.000 ;
      RECT 244.250 10.250 245.050 13.000 ;
      RECT 250.950 10.250 251.750 13.000 ;
      RECT 257.650 10.250 258.450 13.800 ;
      RECT 264.025 10.250 264.825 15.600 ;
      RECT 271.375 10.250 272.175 15.600 ;
      RECT 278.075 10.250 278.875 18.300 ;
      RECT 154.425 10.460 155.225 14.500 ;
      RECT 164.225 10.460 165.025 14.500 ;
      RECT 174.025 10.460 174.825 15.600 ;
      RECT 180.075 10.460 180.875 18.300 ;
      RECT 205.525 10.460 206.325 18.300 ;
      RECT 211.575 10.460 212.375 15.600 ;
      RECT 221.375 10.460 222.175 14.500 ;
      RECT 231.175 10.460 231.975 14.500 ;
      RECT 92.870 10.530 95.830 12.880 ;
      RECT 96.690 10.530 98.150 12.270 ;
      RECT 99.010 10.530 99.970 11.810 ;
      RECT 100.830 10.530 101.290 11.200 ;
      RECT 285.110 10.530 285.570 11.200 ;
      RECT 286.430 10.530 287.390 11.810 ;
      RECT 288.250 10.530 289.710 12.270 ;
      RECT 290.570 10.530 293.530 12.880 ;
      RECT 188.905 10.610 190.755 10.850 ;
      RECT 195.605 10.610 197.455 10.850 ;
      RECT 189.430 10.850 190.230 18.300 ;
      RECT 196.130 10.850 196.930 18.300 ;
      RECT 100.860 11.200 101.260 11.550 ;
      RECT 285.140 11.200 285.540 11.550 ;
      RECT 103.200 11.350 103.600 12.940 ;
      RECT 103.600 11.350 104.800 11.750 ;
      RECT 281.600 11.350 282.800 11.750 ;
      RECT 99.140 11.810 99.840 12.160 ;
      RECT 286.560 11.810 287.260 12.160 ;
      RECT 96.865 12.270 97.975 12.470 ;
      RECT 288.425 12.270 289.535 12.470 ;
      RECT 97.240 12.700 97.640 13.460 ;
      RECT 288.760 12.700 289.160 13.460 ;
      RECT 92.975 12.880 95.725 13.080 ;
      RECT 290.675 12.880 293.425 13.080 ;
      RECT 102.920 12.940 103.880 13.240 ;
      RECT 282.520 12.940 283.480 13.240 ;
      RECT 127.950 13.000 134.650 13.800 ;
      RECT 139.650 13.000 148.050 13.800 ;
      RECT 237.550 13.000 246.750 13.800 ;
      RECT 250.950 13.000 257.650 13.800 ;
      RECT 95.345 13.460 99.145 13.700 ;
      RECT 287.255 13.460 291.055 13.700 ;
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
      RECT 131.300 13.800 132.100 16.450 ;
      RECT 144.700 13.800 145.500 16.450 ;
      RECT 240.900 13.800 241.700 16.450 ;
      RECT 254.300 13.800 255.100 16.450 ;
      RECT 1.540 13.880 1.940 17.400 ;
      RECT 38.990 13.880 39.390 17.400 ;
      RECT 41.990 13.880 42.390 17.400 ;
      RECT 79.440 13.880 79.840 17.400 ;
      RECT 95.970 13.935 96.670 15.490 ;
      RECT 97.820 13.935 98.520 15.490 ;
      RECT 287.880 13.935 288.580 15.490 ;
      RECT 289.730 13.935 290.430 15.490 ;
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
      RECT 154.475 14.500 155.175 14.850 ;
      RECT 164.275 14.500 164.975 14.850 ;
      RECT 221.425 14.500 222.125 14.850 ;
      RECT 231.225 14.500 231.925 14.850 ;
      RECT 114.275 15.600 114.975 15.950 ;
      RECT 121.625 15.600 122.325 15.950 ;
      RECT 174.075 15.600 174.775 15.950 ;
      RECT 211.625 15.600 212.325 15.950 ;
      RECT 264.075 15.600 264.775 15.950 ;
      RECT 271.425 15.600 272.125 15.950 ;
      RECT 95.395 15.740 99.095 16.180 ;
      RECT 287.305 15.740 291.005 16.180 ;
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
      RECT 130.220 16.450 133.180 16.750 ;
      RECT 143.620 16.450 146.580 16.750 ;
      RECT 239.820 16.450 242.780 16.750 ;
      RECT 253.220 16.450 256.180 16.750 ;
      RECT 9.630 17.700 11.970 17.750 ;
      RECT 28.960 17.700 31.300 17.750 ;
      RECT 50.080 17.700 52.420 17.750 ;
      RECT 69.410 17.700 71.750 17.750 ;
      RECT 9.320 17.750 12.280 18.050 ;
      RECT 28.650 17.750 31.610 18.050 ;
      RECT 49.770 17.750 52.730 18.050 ;
      RECT 69.100 17.750 72.060 18.050 ;
      RECT 103.200 17.750 103.600 18.150 ;
      RECT 282.800 17.750 283.200 18.150 ;
      RECT 102.920 17.800 103.200 18.100 ;
      RECT 103.600 17.800 103.880 18.100 ;
      RECT 282.520 17.800 282.800 18.100 ;
      RECT 283.200 17.800 283.480 18.100 ;
      RECT 130.530 17.880 132.870 17.930 ;
      RECT 143.930 17.880 146.270 17.930 ;
      RECT 240.130 17.880 242.470 17.930 ;
      RECT 253.530 17.880 255.870 17.930 ;
      RECT 130.220 17.930 133.180 18.230 ;
      RECT 143.620 17.930 146.580 18.230 ;
      RECT 239.820 17.930 242.780 18.230 ;
      RECT 253.220 17.930 256.180 18.230 ;
      RECT 9.630 18.050 11.970 18.100 ;
      RECT 28.960 18.050 31.300 18.100 ;
      RECT 50.080 18.050 52.420 18.100 ;
      RECT 69.410 18.050 71.750 18.100 ;
      RECT 130.530 18.230 132.870 18.280 ;
      RECT 143.930 18.230 146.270 18.280 ;
      RECT 240.130 18.230 242.470 18.280 ;
      RECT 253.530 18.230 255.870 18.280 ;
      RECT 15.810 18.300 16.510 18.650 ;
      RECT 24.420 18.300 25.120 18.650 ;
      RECT 56.260 18.300 56.960 18.650 ;
      RECT 64.870 18.300 65.570 18.650 ;
      RECT 107.575 18.300 108.275 18.650 ;
      RECT 180.125 18.300 180.825 18.650 ;
      RECT 189.480 18.300 190.180 18.650 ;
      RECT 196.180 18.300 196.880 18.650 ;
      RECT 205.575 18.300 206.275 18.650 ;
      RECT 278.125 18.300 278.825 18.650 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 304.800 1.200 ;
      RECT 103.200 1.200 103.600 1.670 ;
      RECT 282.800 1.200 283.200 1.670 ;
      RECT 21.400 1.500 62.600 1.900 ;
      RECT 91.650 1.700 101.040 2.100 ;
      RECT 284.880 1.700 294.750 2.100 ;
      RECT 115.000 2.050 115.400 2.450 ;
      RECT 271.000 2.050 271.400 2.450 ;
      RECT 6.520 2.150 6.920 2.550 ;
      RECT 33.880 2.150 34.280 2.550 ;
      RECT 53.615 2.150 54.015 2.550 ;
      RECT 67.815 2.150 68.215 2.550 ;
      RECT 162.975 2.350 164.375 2.400 ;
      RECT 222.025 2.350 223.425 2.400 ;
      RECT 162.915 2.400 164.435 3.100 ;
      RECT 221.965 2.400 223.485 3.100 ;
      RECT 89.240 2.500 101.040 2.900 ;
      RECT 284.880 2.500 297.160 2.900 ;
      RECT 121.720 2.800 122.120 3.200 ;
      RECT 264.280 2.800 264.680 3.200 ;
      RECT 162.975 3.100 164.375 8.215 ;
      RECT 222.025 3.100 223.425 8.215 ;
      RECT 128.440 3.200 128.840 3.600 ;
      RECT 148.600 3.200 149.000 3.600 ;
      RECT 157.240 3.200 157.640 3.600 ;
      RECT 165.880 3.200 166.280 3.600 ;
      RECT 174.520 3.200 174.920 3.600 ;
      RECT 211.480 3.200 211.880 3.600 ;
      RECT 220.120 3.200 220.520 3.600 ;
      RECT 228.760 3.200 229.160 3.600 ;
      RECT 237.400 3.200 237.800 3.600 ;
      RECT 257.560 3.200 257.960 3.600 ;
      RECT 86.830 3.300 101.040 3.700 ;
      RECT 284.880 3.300 299.570 3.700 ;
      RECT 6.365 3.815 13.765 5.370 ;
      RECT 18.615 3.815 22.315 5.370 ;
      RECT 27.165 3.815 34.565 5.370 ;
      RECT 43.115 3.815 54.215 5.370 ;
      RECT 59.065 3.815 62.765 5.370 ;
      RECT 67.615 3.815 78.715 5.370 ;
      RECT 134.850 3.970 140.250 4.370 ;
      RECT 246.150 3.970 251.550 4.370 ;
      RECT 104.400 4.000 104.800 4.400 ;
      RECT 182.680 4.000 183.080 4.400 ;
      RECT 203.320 4.000 203.720 4.400 ;
      RECT 281.600 4.000 282.000 4.400 ;
      RECT 83.910 4.100 101.040 4.500 ;
      RECT 284.880 4.100 302.490 4.500 ;
      RECT 133.150 4.770 141.950 5.170 ;
      RECT 244.450 4.770 253.250 5.170 ;
      RECT 92.850 4.800 101.310 5.600 ;
      RECT 285.090 4.800 293.550 5.600 ;
      RECT 189.250 5.160 189.950 5.560 ;
      RECT 196.450 5.160 197.150 5.560 ;
      RECT 12.785 5.370 13.585 5.600 ;
      RECT 27.345 5.370 28.145 6.300 ;
      RECT 53.235 5.370 54.035 5.600 ;
      RECT 67.795 5.370 68.595 6.300 ;
      RECT 189.300 5.560 189.900 6.200 ;
      RECT 196.500 5.560 197.100 6.200 ;
      RECT 12.785 5.600 27.345 6.300 ;
      RECT 53.235 5.600 67.795 6.300 ;
      RECT 3.715 5.640 7.520 6.040 ;
      RECT 33.410 5.640 37.215 6.040 ;
      RECT 44.165 5.640 45.765 14.115 ;
      RECT 76.065 5.640 77.665 14.115 ;
      RECT 3.715 6.040 6.965 7.240 ;
      RECT 33.965 6.040 37.215 7.240 ;
      RECT 189.300 6.200 189.400 7.600 ;
      RECT 189.800 6.200 189.900 10.370 ;
      RECT 196.500 6.200 196.600 7.600 ;
      RECT 197.000 6.200 197.100 8.815 ;
      RECT 190.360 7.200 190.760 7.600 ;
      RECT 195.640 7.200 196.040 7.600 ;
      RECT 3.715 7.240 5.315 14.115 ;
      RECT 35.615 7.240 37.215 14.115 ;
      RECT 189.300 7.600 189.800 10.370 ;
      RECT 196.500 7.600 197.000 8.815 ;
      RECT 107.325 8.215 109.175 9.770 ;
      RECT 114.025 8.215 115.875 9.770 ;
      RECT 120.725 8.215 122.575 9.770 ;
      RECT 127.425 8.215 129.275 9.770 ;
      RECT 134.125 8.215 135.975 9.770 ;
      RECT 140.825 8.215 142.675 9.770 ;
      RECT 147.525 8.215 149.375 9.770 ;
      RECT 154.225 8.215 157.925 9.770 ;
      RECT 162.775 8.215 166.475 9.770 ;
      RECT 171.325 8.215 175.025 9.770 ;
      RECT 179.875 8.215 183.575 9.770 ;
      RECT 202.825 8.215 206.525 9.770 ;
      RECT 211.375 8.215 215.075 9.770 ;
      RECT 219.925 8.215 223.625 9.770 ;
      RECT 228.475 8.215 232.175 9.770 ;
      RECT 237.025 8.215 238.875 9.770 ;
      RECT 243.725 8.215 245.575 9.770 ;
      RECT 250.425 8.215 252.275 9.770 ;
      RECT 257.125 8.215 258.975 9.770 ;
      RECT 263.825 8.215 265.675 9.770 ;
      RECT 270.525 8.215 272.375 9.770 ;
      RECT 277.225 8.215 279.075 9.770 ;
      RECT 188.905 8.815 189.300 10.370 ;
      RECT 189.900 8.815 190.755 10.370 ;
      RECT 195.605 8.815 197.455 10.370 ;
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
      RECT 90.490 9.730 90.890 11.250 ;
      RECT 295.510 9.730 295.910 11.250 ;
      RECT 88.080 10.340 88.480 11.860 ;
      RECT 297.920 10.340 298.320 11.860 ;
      RECT 90.890 10.850 100.860 11.250 ;
      RECT 100.860 10.850 101.260 11.550 ;
      RECT 285.140 10.850 285.540 11.550 ;
      RECT 285.540 10.850 295.510 11.250 ;
      RECT 85.670 10.950 86.070 12.470 ;
      RECT 300.330 10.950 300.730 12.470 ;
      RECT 88.480 11.460 99.140 11.860 ;
      RECT 99.140 11.460 99.840 12.160 ;
      RECT 286.560 11.460 287.260 12.160 ;
      RECT 287.260 11.460 297.920 11.860 ;
      RECT 81.730 11.560 83.150 13.080 ;
      RECT 303.250 11.560 304.670 13.080 ;
      RECT 86.070 12.070 97.975 12.470 ;
      RECT 288.425 12.070 300.330 12.470 ;
      RECT 83.150 12.680 95.725 13.080 ;
      RECT 290.675 12.680 303.250 13.080 ;
      RECT 97.240 12.700 97.640 13.100 ;
      RECT 288.760 12.700 289.160 13.100 ;
      RECT 131.320 13.200 131.720 13.600 ;
      RECT 133.150 13.200 133.550 13.600 ;
      RECT 139.850 13.200 140.250 13.600 ;
      RECT 144.760 13.200 145.160 13.600 ;
      RECT 241.240 13.200 241.640 13.600 ;
      RECT 246.150 13.200 246.550 13.600 ;
      RECT 252.850 13.200 253.250 13.600 ;
      RECT 254.680 13.200 255.080 13.600 ;
      RECT 95.395 13.935 99.095 15.490 ;
      RECT 287.305 13.935 291.005 15.490 ;
      RECT 114.550 14.100 122.050 14.900 ;
      RECT 127.950 14.100 155.225 14.900 ;
      RECT 156.925 14.100 172.325 14.900 ;
      RECT 214.075 14.100 229.475 14.900 ;
      RECT 231.175 14.100 258.450 14.900 ;
      RECT 264.350 14.100 271.850 14.900 ;
      RECT 2.665 14.115 6.365 15.670 ;
      RECT 15.235 14.115 17.085 15.670 ;
      RECT 23.845 14.115 25.695 15.670 ;
      RECT 34.565 14.115 38.265 15.670 ;
      RECT 43.115 14.115 46.815 15.670 ;
      RECT 55.685 14.115 57.535 15.670 ;
      RECT 64.295 14.115 66.145 15.670 ;
      RECT 75.015 14.115 78.715 15.670 ;
      RECT 107.850 15.200 115.025 16.000 ;
      RECT 121.575 15.200 142.150 16.000 ;
      RECT 174.025 15.200 182.125 16.000 ;
      RECT 204.275 15.200 212.375 16.000 ;
      RECT 244.250 15.200 264.825 16.000 ;
      RECT 271.375 15.200 278.550 16.000 ;
      RECT 98.560 15.760 98.960 16.160 ;
      RECT 287.440 15.760 287.840 16.160 ;
      RECT 1.540 17.000 1.940 17.400 ;
      RECT 38.990 17.000 39.390 17.400 ;
      RECT 41.990 17.000 42.390 17.400 ;
      RECT 79.440 17.000 79.840 17.400 ;
      RECT 0.000 17.700 304.800 18.900 ;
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
      RECT 71.045 0.000 304.800 1.200 ;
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
      RECT 284.920 1.700 285.320 2.100 ;
      RECT 113.520 2.000 114.000 4.700 ;
      RECT 128.400 2.000 128.880 5.200 ;
      RECT 148.560 2.000 149.040 5.200 ;
      RECT 157.200 2.000 157.680 5.200 ;
      RECT 165.840 2.000 166.320 5.200 ;
      RECT 174.480 2.000 174.960 5.200 ;
      RECT 211.440 2.000 211.920 5.200 ;
      RECT 220.080 2.000 220.560 5.200 ;
      RECT 228.720 2.000 229.200 5.200 ;
      RECT 237.360 2.000 237.840 5.200 ;
      RECT 257.520 2.000 258.000 5.200 ;
      RECT 272.400 2.000 272.880 4.700 ;
      RECT 115.000 2.050 115.400 2.450 ;
      RECT 271.000 2.050 271.400 2.450 ;
      RECT 53.615 2.150 54.015 11.700 ;
      RECT 67.815 2.150 68.215 13.100 ;
      RECT 101.080 2.500 101.480 2.900 ;
      RECT 284.920 2.500 285.320 2.900 ;
      RECT 121.720 2.800 122.120 3.200 ;
      RECT 264.280 2.800 264.680 3.200 ;
      RECT 101.080 3.300 101.480 3.700 ;
      RECT 284.920 3.300 285.320 3.700 ;
      RECT 139.850 3.970 140.250 13.600 ;
      RECT 246.150 3.970 246.550 13.600 ;
      RECT 104.400 4.000 104.800 4.400 ;
      RECT 182.680 4.000 183.080 4.400 ;
      RECT 203.320 4.000 203.720 4.400 ;
      RECT 281.600 4.000 282.000 4.400 ;
      RECT 21.010 4.045 21.440 5.155 ;
      RECT 21.440 4.045 22.120 4.600 ;
      RECT 61.460 4.045 61.890 5.155 ;
      RECT 61.890 4.045 62.570 4.600 ;
      RECT 101.080 4.100 101.480 4.500 ;
      RECT 284.920 4.100 285.320 4.500 ;
      RECT 21.440 4.600 22.140 10.690 ;
      RECT 61.890 4.600 62.590 10.690 ;
      RECT 113.520 4.700 114.750 5.100 ;
      RECT 114.750 4.700 115.150 8.445 ;
      RECT 271.250 4.700 271.650 8.445 ;
      RECT 271.650 4.700 272.880 5.100 ;
      RECT 133.150 4.770 133.550 13.600 ;
      RECT 252.850 4.770 253.250 13.600 ;
      RECT 95.725 4.850 96.425 15.060 ;
      RECT 289.975 4.850 290.675 15.060 ;
      RECT 21.165 5.155 21.440 9.930 ;
      RECT 61.615 5.155 61.890 9.930 ;
      RECT 95.675 5.200 95.725 14.710 ;
      RECT 96.425 5.200 96.475 14.710 ;
      RECT 289.925 5.200 289.975 14.710 ;
      RECT 290.675 5.200 290.725 14.710 ;
      RECT 190.320 6.200 190.800 7.600 ;
      RECT 195.600 6.200 196.080 7.600 ;
      RECT 107.900 8.445 108.600 9.000 ;
      RECT 114.600 8.445 115.300 9.000 ;
      RECT 121.300 8.445 122.000 9.000 ;
      RECT 128.000 8.445 128.700 9.000 ;
      RECT 134.700 8.445 135.400 9.000 ;
      RECT 141.400 8.445 142.100 9.000 ;
      RECT 148.100 8.445 148.800 9.000 ;
      RECT 156.975 8.445 157.675 9.000 ;
      RECT 171.575 8.445 172.275 9.000 ;
      RECT 181.375 8.445 182.075 9.000 ;
      RECT 204.325 8.445 205.025 9.000 ;
      RECT 214.125 8.445 214.825 9.000 ;
      RECT 228.725 8.445 229.425 9.000 ;
      RECT 237.600 8.445 238.300 9.000 ;
      RECT 244.300 8.445 245.000 9.000 ;
      RECT 251.000 8.445 251.700 9.000 ;
      RECT 257.700 8.445 258.400 9.000 ;
      RECT 264.400 8.445 265.100 9.000 ;
      RECT 271.100 8.445 271.800 9.000 ;
      RECT 277.800 8.445 278.500 9.000 ;
      RECT 107.850 9.000 108.650 15.600 ;
      RECT 114.550 9.000 115.350 14.500 ;
      RECT 121.250 9.000 122.050 14.500 ;
      RECT 127.950 9.000 128.750 14.500 ;
      RECT 134.650 9.000 135.450 15.600 ;
      RECT 141.350 9.000 142.150 15.600 ;
      RECT 148.050 9.000 148.850 14.500 ;
      RECT 156.925 9.000 157.725 14.500 ;
      RECT 171.525 9.000 172.325 14.500 ;
      RECT 181.325 9.000 182.125 15.600 ;
      RECT 204.275 9.000 205.075 15.600 ;
      RECT 214.075 9.000 214.875 14.500 ;
      RECT 228.675 9.000 229.475 14.500 ;
      RECT 237.550 9.000 238.350 14.500 ;
      RECT 244.250 9.000 245.050 15.600 ;
      RECT 250.950 9.000 251.750 15.600 ;
      RECT 257.650 9.000 258.450 14.500 ;
      RECT 264.350 9.000 265.150 14.500 ;
      RECT 271.050 9.000 271.850 14.500 ;
      RECT 277.750 9.000 278.550 15.600 ;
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
      RECT 288.760 12.700 289.160 13.100 ;
      RECT 131.320 13.200 131.720 13.600 ;
      RECT 144.760 13.200 145.160 13.600 ;
      RECT 241.240 13.200 241.640 13.600 ;
      RECT 254.680 13.200 255.080 13.600 ;
      RECT 114.600 14.500 115.300 14.850 ;
      RECT 121.300 14.500 122.000 14.850 ;
      RECT 128.000 14.500 128.700 14.850 ;
      RECT 148.100 14.500 148.800 14.850 ;
      RECT 156.975 14.500 157.675 14.850 ;
      RECT 171.575 14.500 172.275 14.850 ;
      RECT 214.125 14.500 214.825 14.850 ;
      RECT 228.725 14.500 229.425 14.850 ;
      RECT 237.600 14.500 238.300 14.850 ;
      RECT 257.700 14.500 258.400 14.850 ;
      RECT 264.400 14.500 265.100 14.850 ;
      RECT 271.100 14.500 271.800 14.850 ;
      RECT 107.900 15.600 108.600 15.950 ;
      RECT 134.700 15.600 135.400 15.950 ;
      RECT 141.400 15.600 142.100 15.950 ;
      RECT 181.375 15.600 182.075 15.950 ;
      RECT 204.325 15.600 205.025 15.950 ;
      RECT 244.300 15.600 245.000 15.950 ;
      RECT 251.000 15.600 251.700 15.950 ;
      RECT 277.800 15.600 278.500 15.950 ;
      RECT 98.560 15.760 98.960 16.160 ;
      RECT 287.440 15.760 287.840 16.160 ;
      RECT 1.540 17.000 60.720 17.400 ;
      RECT 61.200 17.000 79.840 17.400 ;
      RECT 0.000 17.700 304.800 18.900 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 304.800 1.200 ;
      RECT 62.200 1.575 62.600 5.200 ;
      RECT 101.080 1.700 101.480 2.100 ;
      RECT 284.920 1.700 285.320 2.100 ;
      RECT 115.000 2.050 157.640 2.450 ;
      RECT 228.760 2.050 271.400 2.450 ;
      RECT 101.080 2.500 101.480 2.900 ;
      RECT 284.920 2.500 285.320 2.900 ;
      RECT 121.720 2.800 174.920 3.200 ;
      RECT 211.480 2.800 264.680 3.200 ;
      RECT 101.080 3.300 101.480 3.700 ;
      RECT 284.920 3.300 285.320 3.700 ;
      RECT 104.400 4.000 183.080 4.400 ;
      RECT 203.320 4.000 282.000 4.400 ;
      RECT 101.080 4.100 101.480 4.500 ;
      RECT 284.920 4.100 285.320 4.500 ;
      RECT 97.240 4.800 97.640 13.100 ;
      RECT 128.440 4.800 128.840 9.600 ;
      RECT 148.600 4.800 149.000 13.200 ;
      RECT 157.240 4.800 157.640 6.600 ;
      RECT 165.880 4.800 166.280 5.200 ;
      RECT 174.520 4.800 174.920 8.000 ;
      RECT 211.480 4.800 211.880 6.600 ;
      RECT 220.120 4.800 220.520 5.200 ;
      RECT 228.760 4.800 229.160 8.000 ;
      RECT 237.400 4.800 237.800 11.400 ;
      RECT 257.560 4.800 257.960 15.000 ;
      RECT 288.760 4.800 289.160 13.100 ;
      RECT 65.080 6.200 65.480 10.900 ;
      RECT 190.360 6.700 190.760 13.200 ;
      RECT 195.640 6.700 196.040 9.600 ;
      RECT 56.440 7.600 56.840 10.900 ;
      RECT 254.680 9.200 255.080 13.600 ;
      RECT 131.320 11.000 131.720 13.600 ;
      RECT 241.240 12.800 241.640 13.600 ;
      RECT 144.760 13.200 145.160 15.000 ;
      RECT 98.560 14.250 98.960 16.160 ;
      RECT 98.960 14.250 115.150 14.650 ;
      RECT 271.250 14.250 287.440 14.650 ;
      RECT 287.440 14.250 287.840 16.160 ;
      RECT 0.000 17.700 304.800 18.900 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 304.800 1.200 ;
      RECT 101.080 1.700 285.320 2.100 ;
      RECT 101.080 2.500 285.320 2.900 ;
      RECT 101.080 3.300 285.320 3.700 ;
      RECT 101.080 4.100 285.320 4.500 ;
      RECT 62.200 4.800 289.160 5.200 ;
      RECT 65.080 6.200 239.200 6.600 ;
      RECT 56.440 7.600 229.160 8.000 ;
      RECT 128.440 9.200 255.080 9.600 ;
      RECT 131.320 11.000 247.320 11.400 ;
      RECT 148.600 12.800 271.640 13.200 ;
      RECT 144.760 14.600 257.960 15.000 ;
      RECT 0.000 17.700 304.800 18.900 ;
  END
END ph_divider_hlo

END LIBRARY
