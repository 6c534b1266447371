VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ph_divider_hlo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ph_divider_hlo 0 0 ;
  SIZE 322.080 BY 18.900 ;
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
        RECT 109.680 1.700 110.160 2.100 ;
    END
  END SEL[0]
  PIN SEL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 109.680 2.500 110.160 2.900 ;
    END
  END SEL[1]
  PIN SEL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 109.680 3.300 110.160 3.700 ;
    END
  END SEL[2]
  PIN SEL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 109.680 4.100 110.160 4.500 ;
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
        RECT 0.000 17.260 322.080 18.900 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 322.080 1.640 ;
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
        RECT 205.240 6.200 205.640 7.600 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 198.040 6.200 198.440 7.600 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.140 0.180 1.640 0.780 ;
      RECT 20.140 0.180 20.640 0.780 ;
      RECT 40.140 0.180 40.640 0.780 ;
      RECT 60.140 0.180 60.640 0.780 ;
      RECT 79.940 0.180 80.440 0.780 ;
      RECT 82.160 0.180 82.660 0.780 ;
      RECT 102.760 0.180 103.260 0.780 ;
      RECT 105.760 0.180 106.260 0.780 ;
      RECT 108.760 0.180 109.260 0.780 ;
      RECT 114.900 0.180 115.400 0.780 ;
      RECT 130.240 0.180 130.740 0.780 ;
      RECT 150.240 0.180 150.740 0.780 ;
      RECT 175.240 0.180 175.740 0.780 ;
      RECT 193.240 0.180 193.740 0.780 ;
      RECT 195.620 0.180 196.120 0.780 ;
      RECT 201.520 0.180 202.020 0.780 ;
      RECT 207.540 0.180 208.040 0.780 ;
      RECT 209.940 0.180 210.440 0.780 ;
      RECT 227.940 0.180 228.440 0.780 ;
      RECT 252.940 0.180 253.440 0.780 ;
      RECT 272.940 0.180 273.440 0.780 ;
      RECT 288.280 0.180 288.780 0.780 ;
      RECT 294.420 0.180 294.920 0.780 ;
      RECT 297.420 0.180 297.920 0.780 ;
      RECT 300.420 0.180 300.920 0.780 ;
      RECT 321.020 0.180 321.520 0.780 ;
      RECT 82.920 0.400 83.320 0.800 ;
      RECT 83.940 0.400 84.340 0.800 ;
      RECT 84.960 0.400 85.360 0.800 ;
      RECT 85.980 0.400 86.380 0.800 ;
      RECT 87.000 0.400 87.400 0.800 ;
      RECT 88.020 0.400 88.420 0.800 ;
      RECT 89.040 0.400 89.440 0.800 ;
      RECT 90.640 0.400 91.040 0.800 ;
      RECT 91.660 0.400 92.060 0.800 ;
      RECT 92.680 0.400 93.080 0.800 ;
      RECT 93.700 0.400 94.100 0.800 ;
      RECT 95.300 0.400 95.700 0.800 ;
      RECT 96.320 0.400 96.720 0.800 ;
      RECT 97.340 0.400 97.740 0.800 ;
      RECT 98.940 0.400 99.340 0.800 ;
      RECT 99.960 0.400 100.360 0.800 ;
      RECT 303.320 0.400 303.720 0.800 ;
      RECT 304.340 0.400 304.740 0.800 ;
      RECT 305.940 0.400 306.340 0.800 ;
      RECT 306.960 0.400 307.360 0.800 ;
      RECT 307.980 0.400 308.380 0.800 ;
      RECT 309.580 0.400 309.980 0.800 ;
      RECT 310.600 0.400 311.000 0.800 ;
      RECT 311.620 0.400 312.020 0.800 ;
      RECT 312.640 0.400 313.040 0.800 ;
      RECT 314.240 0.400 314.640 0.800 ;
      RECT 315.260 0.400 315.660 0.800 ;
      RECT 316.280 0.400 316.680 0.800 ;
      RECT 317.300 0.400 317.700 0.800 ;
      RECT 318.320 0.400 318.720 0.800 ;
      RECT 319.340 0.400 319.740 0.800 ;
      RECT 320.360 0.400 320.760 0.800 ;
      RECT 171.555 0.520 173.075 0.570 ;
      RECT 197.890 0.520 198.590 0.920 ;
      RECT 205.090 0.520 205.790 0.920 ;
      RECT 230.605 0.520 232.125 0.570 ;
      RECT 171.335 0.570 173.295 0.870 ;
      RECT 197.760 0.570 197.890 0.870 ;
      RECT 198.590 0.570 198.720 0.870 ;
      RECT 204.960 0.570 205.090 0.870 ;
      RECT 205.790 0.570 205.920 0.870 ;
      RECT 230.385 0.570 232.345 0.870 ;
      RECT 82.970 0.800 83.270 9.400 ;
      RECT 83.990 0.800 84.290 9.400 ;
      RECT 85.010 0.800 85.310 9.400 ;
      RECT 86.030 0.800 86.330 9.400 ;
      RECT 87.050 0.800 87.350 9.400 ;
      RECT 88.070 0.800 88.370 9.400 ;
      RECT 89.090 0.800 89.390 9.400 ;
      RECT 90.690 0.800 90.990 9.400 ;
      RECT 91.710 0.800 92.010 9.400 ;
      RECT 92.730 0.800 93.030 9.400 ;
      RECT 93.750 0.800 94.050 9.400 ;
      RECT 95.350 0.800 95.650 9.400 ;
      RECT 96.370 0.800 96.670 9.400 ;
      RECT 97.390 0.800 97.690 9.400 ;
      RECT 98.990 0.800 99.290 9.400 ;
      RECT 100.010 0.800 100.310 9.400 ;
      RECT 303.370 0.800 303.670 9.400 ;
      RECT 304.390 0.800 304.690 9.400 ;
      RECT 305.990 0.800 306.290 9.400 ;
      RECT 307.010 0.800 307.310 9.400 ;
      RECT 308.030 0.800 308.330 9.400 ;
      RECT 309.630 0.800 309.930 9.400 ;
      RECT 310.650 0.800 310.950 9.400 ;
      RECT 311.670 0.800 311.970 9.400 ;
      RECT 312.690 0.800 312.990 9.400 ;
      RECT 314.290 0.800 314.590 9.400 ;
      RECT 315.310 0.800 315.610 9.400 ;
      RECT 316.330 0.800 316.630 9.400 ;
      RECT 317.350 0.800 317.650 9.400 ;
      RECT 318.370 0.800 318.670 9.400 ;
      RECT 319.390 0.800 319.690 9.400 ;
      RECT 320.410 0.800 320.710 9.400 ;
      RECT 171.555 0.870 173.075 0.920 ;
      RECT 230.605 0.870 232.125 0.920 ;
      RECT 111.840 1.270 112.240 1.340 ;
      RECT 291.440 1.270 291.840 1.340 ;
      RECT 111.810 1.340 112.270 1.600 ;
      RECT 291.410 1.340 291.870 1.600 ;
      RECT 21.400 1.500 21.800 3.340 ;
      RECT 62.200 1.500 62.600 3.340 ;
      RECT 111.840 1.600 112.240 1.670 ;
      RECT 291.440 1.600 291.840 1.670 ;
      RECT 100.610 1.700 101.010 2.100 ;
      RECT 302.670 1.700 303.070 2.100 ;
      RECT 123.640 2.050 124.040 7.740 ;
      RECT 279.640 2.050 280.040 7.740 ;
      RECT 100.660 2.100 100.960 5.160 ;
      RECT 302.720 2.100 303.020 5.160 ;
      RECT 6.520 2.150 6.920 3.340 ;
      RECT 33.880 2.150 34.280 3.340 ;
      RECT 53.615 2.150 54.015 3.340 ;
      RECT 67.815 2.150 68.215 3.340 ;
      RECT 171.335 2.400 173.295 3.150 ;
      RECT 230.385 2.400 232.345 3.150 ;
      RECT 97.990 2.500 98.390 2.900 ;
      RECT 305.290 2.500 305.690 2.900 ;
      RECT 130.360 2.800 130.760 7.740 ;
      RECT 272.920 2.800 273.320 7.740 ;
      RECT 98.040 2.900 98.340 5.160 ;
      RECT 305.340 2.900 305.640 5.160 ;
      RECT 137.080 3.200 137.480 7.740 ;
      RECT 157.240 3.200 157.640 7.740 ;
      RECT 165.880 3.200 166.280 7.740 ;
      RECT 174.520 3.200 174.920 7.740 ;
      RECT 183.160 3.200 183.560 7.740 ;
      RECT 220.120 3.200 220.520 7.740 ;
      RECT 228.760 3.200 229.160 7.740 ;
      RECT 237.400 3.200 237.800 7.740 ;
      RECT 246.040 3.200 246.440 7.740 ;
      RECT 266.200 3.200 266.600 7.740 ;
      RECT 94.350 3.300 94.750 3.700 ;
      RECT 308.930 3.300 309.330 3.700 ;
      RECT 6.315 3.340 13.815 3.580 ;
      RECT 18.565 3.340 22.365 3.580 ;
      RECT 27.115 3.340 34.615 3.580 ;
      RECT 43.065 3.340 54.265 3.580 ;
      RECT 59.015 3.340 62.815 3.580 ;
      RECT 67.565 3.340 78.765 3.580 ;
      RECT 94.400 3.700 94.700 5.160 ;
      RECT 308.980 3.700 309.280 5.160 ;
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
      RECT 143.490 3.970 143.890 7.740 ;
      RECT 259.790 3.970 260.190 7.740 ;
      RECT 113.040 4.000 113.440 11.350 ;
      RECT 191.320 4.000 191.720 7.740 ;
      RECT 211.960 4.000 212.360 7.740 ;
      RECT 290.240 4.000 290.640 11.350 ;
      RECT 89.690 4.100 90.090 4.500 ;
      RECT 313.590 4.100 313.990 4.500 ;
      RECT 89.740 4.500 90.040 5.160 ;
      RECT 313.640 4.500 313.940 5.160 ;
      RECT 150.190 4.770 150.590 7.740 ;
      RECT 253.090 4.770 253.490 7.740 ;
      RECT 197.890 5.160 198.590 5.560 ;
      RECT 205.090 5.160 205.790 5.560 ;
      RECT 197.760 5.210 197.890 5.510 ;
      RECT 198.590 5.210 198.720 5.510 ;
      RECT 204.960 5.210 205.090 5.510 ;
      RECT 205.790 5.210 205.920 5.510 ;
      RECT 83.550 5.400 83.710 9.300 ;
      RECT 84.570 5.400 84.730 9.300 ;
      RECT 85.590 5.400 85.750 9.300 ;
      RECT 86.610 5.400 86.770 9.300 ;
      RECT 87.630 5.400 87.790 9.300 ;
      RECT 88.650 5.400 88.810 9.300 ;
      RECT 91.270 5.400 91.430 9.300 ;
      RECT 92.290 5.400 92.450 9.300 ;
      RECT 93.310 5.400 93.470 9.300 ;
      RECT 95.930 5.400 96.090 9.300 ;
      RECT 96.950 5.400 97.110 9.300 ;
      RECT 99.570 5.400 99.730 9.300 ;
      RECT 303.950 5.400 304.110 9.300 ;
      RECT 306.570 5.400 306.730 9.300 ;
      RECT 307.590 5.400 307.750 9.300 ;
      RECT 310.210 5.400 310.370 9.300 ;
      RECT 311.230 5.400 311.390 9.300 ;
      RECT 312.250 5.400 312.410 9.300 ;
      RECT 314.870 5.400 315.030 9.300 ;
      RECT 315.890 5.400 316.050 9.300 ;
      RECT 316.910 5.400 317.070 9.300 ;
      RECT 317.930 5.400 318.090 9.300 ;
      RECT 318.950 5.400 319.110 9.300 ;
      RECT 319.970 5.400 320.130 9.300 ;
      RECT 6.365 5.620 13.765 6.060 ;
      RECT 18.615 5.620 22.315 6.060 ;
      RECT 27.165 5.620 34.565 6.060 ;
      RECT 43.115 5.620 54.215 6.060 ;
      RECT 59.065 5.620 62.765 6.060 ;
      RECT 67.615 5.620 78.715 6.060 ;
      RECT 199.000 7.200 199.400 8.340 ;
      RECT 204.280 7.200 204.680 8.340 ;
      RECT 113.440 7.740 117.865 7.980 ;
      RECT 122.615 7.740 124.565 7.980 ;
      RECT 129.315 7.740 131.265 7.980 ;
      RECT 136.015 7.740 137.965 7.980 ;
      RECT 142.715 7.740 144.665 7.980 ;
      RECT 149.415 7.740 151.365 7.980 ;
      RECT 156.115 7.740 158.065 7.980 ;
      RECT 162.815 7.740 166.615 7.980 ;
      RECT 171.365 7.740 175.165 7.980 ;
      RECT 179.915 7.740 183.715 7.980 ;
      RECT 188.465 7.740 192.265 7.980 ;
      RECT 211.415 7.740 215.215 7.980 ;
      RECT 219.965 7.740 223.765 7.980 ;
      RECT 228.515 7.740 232.315 7.980 ;
      RECT 237.065 7.740 240.865 7.980 ;
      RECT 245.615 7.740 247.565 7.980 ;
      RECT 252.315 7.740 254.265 7.980 ;
      RECT 259.015 7.740 260.965 7.980 ;
      RECT 265.715 7.740 267.665 7.980 ;
      RECT 272.415 7.740 274.365 7.980 ;
      RECT 279.115 7.740 281.065 7.980 ;
      RECT 285.815 7.740 290.240 7.980 ;
      RECT 116.540 8.215 117.240 9.770 ;
      RECT 123.240 8.215 123.940 9.770 ;
      RECT 129.940 8.215 130.640 9.770 ;
      RECT 136.640 8.215 137.340 9.770 ;
      RECT 143.340 8.215 144.040 9.770 ;
      RECT 150.040 8.215 150.740 9.770 ;
      RECT 156.740 8.215 157.440 9.770 ;
      RECT 163.440 8.215 164.140 9.770 ;
      RECT 165.290 8.215 165.990 9.770 ;
      RECT 171.990 8.215 172.690 9.770 ;
      RECT 173.840 8.215 174.540 9.770 ;
      RECT 180.540 8.215 181.240 9.770 ;
      RECT 182.390 8.215 183.090 9.770 ;
      RECT 189.090 8.215 189.790 9.770 ;
      RECT 190.940 8.215 191.640 9.770 ;
      RECT 212.040 8.215 212.740 9.770 ;
      RECT 213.890 8.215 214.590 9.770 ;
      RECT 220.590 8.215 221.290 9.770 ;
      RECT 222.440 8.215 223.140 9.770 ;
      RECT 229.140 8.215 229.840 9.770 ;
      RECT 230.990 8.215 231.690 9.770 ;
      RECT 237.690 8.215 238.390 9.770 ;
      RECT 239.540 8.215 240.240 9.770 ;
      RECT 246.240 8.215 246.940 9.770 ;
      RECT 252.940 8.215 253.640 9.770 ;
      RECT 259.640 8.215 260.340 9.770 ;
      RECT 266.340 8.215 267.040 9.770 ;
      RECT 273.040 8.215 273.740 9.770 ;
      RECT 279.740 8.215 280.440 9.770 ;
      RECT 286.440 8.215 287.140 9.770 ;
      RECT 197.495 8.340 199.445 8.580 ;
      RECT 204.195 8.340 206.145 8.580 ;
      RECT 198.120 8.815 198.820 10.370 ;
      RECT 204.820 8.815 205.520 10.370 ;
      RECT 19.135 8.950 19.885 10.910 ;
      RECT 21.415 8.950 22.165 10.910 ;
      RECT 59.585 8.950 60.335 10.910 ;
      RECT 61.865 8.950 62.615 10.910 ;
      RECT 83.480 9.300 83.780 9.650 ;
      RECT 84.500 9.300 84.800 9.650 ;
      RECT 85.520 9.300 85.820 9.650 ;
      RECT 86.540 9.300 86.840 9.650 ;
      RECT 87.560 9.300 87.860 9.650 ;
      RECT 88.580 9.300 88.880 10.170 ;
      RECT 91.200 9.300 91.500 9.650 ;
      RECT 92.220 9.300 92.520 9.650 ;
      RECT 93.240 9.300 93.540 10.170 ;
      RECT 95.860 9.300 96.160 9.650 ;
      RECT 96.880 9.300 97.180 10.170 ;
      RECT 99.500 9.300 99.800 10.170 ;
      RECT 303.880 9.300 304.180 10.170 ;
      RECT 306.500 9.300 306.800 9.650 ;
      RECT 307.520 9.300 307.820 10.170 ;
      RECT 310.140 9.300 310.440 9.650 ;
      RECT 311.160 9.300 311.460 9.650 ;
      RECT 312.180 9.300 312.480 10.170 ;
      RECT 314.800 9.300 315.100 9.650 ;
      RECT 315.820 9.300 316.120 9.650 ;
      RECT 316.840 9.300 317.140 9.650 ;
      RECT 317.860 9.300 318.160 9.650 ;
      RECT 318.880 9.300 319.180 9.650 ;
      RECT 319.900 9.300 320.200 10.170 ;
      RECT 11.080 9.450 11.830 10.410 ;
      RECT 16.170 9.450 16.920 10.410 ;
      RECT 24.360 9.450 25.110 10.410 ;
      RECT 29.450 9.450 30.200 10.410 ;
      RECT 51.400 9.450 52.150 10.410 ;
      RECT 56.490 9.450 57.240 10.410 ;
      RECT 64.680 9.450 65.430 10.410 ;
      RECT 69.770 9.450 70.520 10.410 ;
      RECT 83.480 9.650 88.580 9.950 ;
      RECT 91.200 9.650 93.240 9.950 ;
      RECT 95.860 9.650 96.880 9.950 ;
      RECT 306.500 9.650 307.520 9.950 ;
      RECT 310.140 9.650 312.180 9.950 ;
      RECT 314.800 9.650 319.900 9.950 ;
      RECT 111.810 9.900 112.270 10.160 ;
      RECT 291.410 9.900 291.870 10.160 ;
      RECT 83.480 9.950 83.780 10.170 ;
      RECT 84.500 9.950 84.800 10.170 ;
      RECT 85.520 9.950 85.820 10.170 ;
      RECT 86.540 9.950 86.840 10.170 ;
      RECT 87.560 9.950 87.860 10.170 ;
      RECT 91.200 9.950 91.500 10.170 ;
      RECT 92.220 9.950 92.520 10.170 ;
      RECT 95.860 9.950 96.160 10.170 ;
      RECT 306.500 9.950 306.800 10.170 ;
      RECT 310.140 9.950 310.440 10.170 ;
      RECT 311.160 9.950 311.460 10.170 ;
      RECT 314.800 9.950 315.100 10.170 ;
      RECT 315.820 9.950 316.120 10.170 ;
      RECT 316.840 9.950 317.140 10.170 ;
      RECT 317.860 9.950 318.160 10.170 ;
      RECT 318.880 9.950 319.180 10.170 ;
      RECT 115.965 10.010 117.815 10.250 ;
      RECT 122.665 10.010 124.515 10.250 ;
      RECT 129.365 10.010 131.215 10.250 ;
      RECT 136.065 10.010 137.915 10.250 ;
      RECT 142.765 10.010 144.615 10.250 ;
      RECT 149.465 10.010 151.315 10.250 ;
      RECT 156.165 10.010 158.015 10.250 ;
      RECT 245.665 10.010 247.515 10.250 ;
      RECT 252.365 10.010 254.215 10.250 ;
      RECT 259.065 10.010 260.915 10.250 ;
      RECT 265.765 10.010 267.615 10.250 ;
      RECT 272.465 10.010 274.315 10.250 ;
      RECT 279.165 10.010 281.015 10.250 ;
      RECT 285.865 10.010 287.715 10.250 ;
      RECT 162.865 10.020 166.565 10.460 ;
      RECT 171.415 10.020 175.115 10.460 ;
      RECT 179.965 10.020 183.665 10.460 ;
      RECT 188.515 10.020 192.215 10.460 ;
      RECT 211.465 10.020 215.165 10.460 ;
      RECT 220.015 10.020 223.715 10.460 ;
      RECT 228.565 10.020 232.265 10.460 ;
      RECT 237.115 10.020 240.815 10.460 ;
      RECT 111.840 10.160 112.240 11.350 ;
      RECT 291.440 10.160 291.840 12.940 ;
      RECT 83.400 10.170 83.860 10.470 ;
      RECT 84.420 10.170 84.880 10.470 ;
      RECT 85.440 10.170 85.900 10.470 ;
      RECT 86.460 10.170 86.920 10.470 ;
      RECT 87.480 10.170 87.940 10.470 ;
      RECT 88.500 10.170 88.960 10.470 ;
      RECT 91.120 10.170 91.580 10.470 ;
      RECT 92.140 10.170 92.600 10.470 ;
      RECT 93.160 10.170 93.620 10.470 ;
      RECT 95.780 10.170 96.240 10.470 ;
      RECT 96.800 10.170 97.260 10.470 ;
      RECT 99.420 10.170 99.880 10.470 ;
      RECT 303.800 10.170 304.260 10.470 ;
      RECT 306.420 10.170 306.880 10.470 ;
      RECT 307.440 10.170 307.900 10.470 ;
      RECT 310.060 10.170 310.520 10.470 ;
      RECT 311.080 10.170 311.540 10.470 ;
      RECT 312.100 10.170 312.560 10.470 ;
      RECT 314.720 10.170 315.180 10.470 ;
      RECT 315.740 10.170 316.200 10.470 ;
      RECT 316.760 10.170 317.220 10.470 ;
      RECT 317.780 10.170 318.240 10.470 ;
      RECT 318.800 10.170 319.260 10.470 ;
      RECT 319.820 10.170 320.280 10.470 ;
      RECT 116.165 10.250 116.965 18.300 ;
      RECT 122.865 10.250 123.665 15.600 ;
      RECT 130.215 10.250 131.015 15.600 ;
      RECT 136.590 10.250 137.390 13.000 ;
      RECT 143.290 10.250 144.090 13.800 ;
      RECT 149.990 10.250 150.790 13.000 ;
      RECT 156.690 10.250 157.490 13.800 ;
      RECT 246.190 10.250 246.990 13.000 ;
      RECT 252.890 10.250 253.690 13.000 ;
      RECT 259.590 10.250 260.390 13.000 ;
      RECT 266.290 10.250 267.090 13.800 ;
      RECT 272.665 10.250 273.465 15.600 ;
      RECT 280.015 10.250 280.815 15.600 ;
      RECT 286.715 10.250 287.515 18.300 ;
      RECT 163.065 10.460 163.865 14.500 ;
      RECT 172.865 10.460 173.665 14.500 ;
      RECT 182.665 10.460 183.465 15.600 ;
      RECT 188.715 10.460 189.515 18.300 ;
      RECT 214.165 10.460 214.965 18.300 ;
      RECT 220.215 10.460 221.015 15.600 ;
      RECT 230.015 10.460 230.815 14.500 ;
      RECT 239.815 10.460 240.615 14.500 ;
      RECT 197.545 10.610 199.395 10.850 ;
      RECT 204.245 10.610 206.095 10.850 ;
      RECT 198.070 10.850 198.870 18.300 ;
      RECT 204.770 10.850 205.570 18.300 ;
      RECT 111.840 11.350 112.240 12.940 ;
      RECT 112.240 11.350 113.440 11.750 ;
      RECT 290.240 11.350 291.440 11.750 ;
      RECT 105.880 12.700 106.280 13.460 ;
      RECT 297.400 12.700 297.800 13.460 ;
      RECT 111.560 12.940 112.520 13.240 ;
      RECT 291.160 12.940 292.120 13.240 ;
      RECT 136.590 13.000 143.290 13.800 ;
      RECT 148.290 13.000 156.690 13.800 ;
      RECT 246.190 13.000 255.390 13.800 ;
      RECT 259.590 13.000 266.290 13.800 ;
      RECT 103.985 13.460 107.785 13.700 ;
      RECT 295.895 13.460 299.695 13.700 ;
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
      RECT 139.940 13.800 140.740 16.450 ;
      RECT 153.340 13.800 154.140 16.450 ;
      RECT 249.540 13.800 250.340 16.450 ;
      RECT 262.940 13.800 263.740 16.450 ;
      RECT 1.540 13.880 1.940 17.400 ;
      RECT 38.990 13.880 39.390 17.400 ;
      RECT 41.990 13.880 42.390 17.400 ;
      RECT 79.440 13.880 79.840 17.400 ;
      RECT 104.610 13.935 105.310 15.490 ;
      RECT 106.460 13.935 107.160 15.490 ;
      RECT 296.520 13.935 297.220 15.490 ;
      RECT 298.370 13.935 299.070 15.490 ;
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
      RECT 95.780 14.460 96.240 15.260 ;
      RECT 96.800 14.460 97.260 15.260 ;
      RECT 306.420 14.460 306.880 15.260 ;
      RECT 307.440 14.460 307.900 15.260 ;
      RECT 163.115 14.500 163.815 14.850 ;
      RECT 172.915 14.500 173.615 14.850 ;
      RECT 230.065 14.500 230.765 14.850 ;
      RECT 239.865 14.500 240.565 14.850 ;
      RECT 99.420 14.780 99.880 15.260 ;
      RECT 303.800 14.780 304.260 15.260 ;
      RECT 83.400 14.890 83.860 15.260 ;
      RECT 84.420 14.890 84.880 15.260 ;
      RECT 85.440 14.890 85.900 15.260 ;
      RECT 86.460 14.890 86.920 15.260 ;
      RECT 87.480 14.890 87.940 15.260 ;
      RECT 88.500 14.890 88.960 15.260 ;
      RECT 314.720 14.890 315.180 15.260 ;
      RECT 315.740 14.890 316.200 15.260 ;
      RECT 316.760 14.890 317.220 15.260 ;
      RECT 317.780 14.890 318.240 15.260 ;
      RECT 318.800 14.890 319.260 15.260 ;
      RECT 319.820 14.890 320.280 15.260 ;
      RECT 91.150 15.060 91.550 15.110 ;
      RECT 92.170 15.060 92.570 15.110 ;
      RECT 93.190 15.060 93.590 15.110 ;
      RECT 310.090 15.060 310.490 15.110 ;
      RECT 311.110 15.060 311.510 15.110 ;
      RECT 312.130 15.060 312.530 15.110 ;
      RECT 91.120 15.110 91.580 15.410 ;
      RECT 92.140 15.110 92.600 15.410 ;
      RECT 93.160 15.110 93.620 15.410 ;
      RECT 310.060 15.110 310.520 15.410 ;
      RECT 311.080 15.110 311.540 15.410 ;
      RECT 312.100 15.110 312.560 15.410 ;
      RECT 83.430 15.260 83.830 15.460 ;
      RECT 84.450 15.260 84.850 15.460 ;
      RECT 85.470 15.260 85.870 15.460 ;
      RECT 86.490 15.260 86.890 15.460 ;
      RECT 87.510 15.260 87.910 15.460 ;
      RECT 88.530 15.260 88.930 15.460 ;
      RECT 95.810 15.260 96.210 15.460 ;
      RECT 96.830 15.260 97.230 15.460 ;
      RECT 99.450 15.260 99.850 15.460 ;
      RECT 303.830 15.260 304.230 15.460 ;
      RECT 306.450 15.260 306.850 15.460 ;
      RECT 307.470 15.260 307.870 15.460 ;
      RECT 314.750 15.260 315.150 15.460 ;
      RECT 315.770 15.260 316.170 15.460 ;
      RECT 316.790 15.260 317.190 15.460 ;
      RECT 317.810 15.260 318.210 15.460 ;
      RECT 318.830 15.260 319.230 15.460 ;
      RECT 319.850 15.260 320.250 15.460 ;
      RECT 91.150 15.410 91.550 15.460 ;
      RECT 92.170 15.410 92.570 15.460 ;
      RECT 93.190 15.410 93.590 15.460 ;
      RECT 310.090 15.410 310.490 15.460 ;
      RECT 311.110 15.410 311.510 15.460 ;
      RECT 312.130 15.410 312.530 15.460 ;
      RECT 122.915 15.600 123.615 15.950 ;
      RECT 130.265 15.600 130.965 15.950 ;
      RECT 182.715 15.600 183.415 15.950 ;
      RECT 220.265 15.600 220.965 15.950 ;
      RECT 272.715 15.600 273.415 15.950 ;
      RECT 280.065 15.600 280.765 15.950 ;
      RECT 104.035 15.740 107.735 16.180 ;
      RECT 295.945 15.740 299.645 16.180 ;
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
      RECT 138.860 16.450 141.820 16.750 ;
      RECT 152.260 16.450 155.220 16.750 ;
      RECT 248.460 16.450 251.420 16.750 ;
      RECT 261.860 16.450 264.820 16.750 ;
      RECT 9.630 17.700 11.970 17.750 ;
      RECT 28.960 17.700 31.300 17.750 ;
      RECT 50.080 17.700 52.420 17.750 ;
      RECT 69.410 17.700 71.750 17.750 ;
      RECT 9.320 17.750 12.280 18.050 ;
      RECT 28.650 17.750 31.610 18.050 ;
      RECT 49.770 17.750 52.730 18.050 ;
      RECT 69.100 17.750 72.060 18.050 ;
      RECT 111.840 17.750 112.240 18.150 ;
      RECT 291.440 17.750 291.840 18.150 ;
      RECT 111.560 17.800 111.840 18.100 ;
      RECT 112.240 17.800 112.520 18.100 ;
      RECT 291.160 17.800 291.440 18.100 ;
      RECT 291.840 17.800 292.120 18.100 ;
      RECT 139.170 17.880 141.510 17.930 ;
      RECT 152.570 17.880 154.910 17.930 ;
      RECT 248.770 17.880 251.110 17.930 ;
      RECT 262.170 17.880 264.510 17.930 ;
      RECT 138.860 17.930 141.820 18.230 ;
      RECT 152.260 17.930 155.220 18.230 ;
      RECT 248.460 17.930 251.420 18.230 ;
      RECT 261.860 17.930 264.820 18.230 ;
      RECT 9.630 18.050 11.970 18.100 ;
      RECT 28.960 18.050 31.300 18.100 ;
      RECT 50.080 18.050 52.420 18.100 ;
      RECT 69.410 18.050 71.750 18.100 ;
      RECT 139.170 18.230 141.510 18.280 ;
      RECT 152.570 18.230 154.910 18.280 ;
      RECT 248.770 18.230 251.110 18.280 ;
      RECT 262.170 18.230 264.510 18.280 ;
      RECT 15.810 18.300 16.510 18.650 ;
      RECT 24.420 18.300 25.120 18.650 ;
      RECT 56.260 18.300 56.960 18.650 ;
      RECT 64.870 18.300 65.570 18.650 ;
      RECT 116.215 18.300 116.915 18.650 ;
      RECT 188.765 18.300 189.465 18.650 ;
      RECT 198.120 18.300 198.820 18.650 ;
      RECT 204.820 18.300 205.520 18.650 ;
      RECT 214.215 18.300 214.915 18.650 ;
      RECT 286.765 18.300 287.465 18.650 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 322.080 1.200 ;
      RECT 111.840 1.200 112.240 1.670 ;
      RECT 291.440 1.200 291.840 1.670 ;
      RECT 21.400 1.500 62.600 1.900 ;
      RECT 100.610 1.700 109.680 2.100 ;
      RECT 293.520 1.700 303.070 2.100 ;
      RECT 123.640 2.050 124.040 2.450 ;
      RECT 279.640 2.050 280.040 2.450 ;
      RECT 6.520 2.150 6.920 2.550 ;
      RECT 33.880 2.150 34.280 2.550 ;
      RECT 53.615 2.150 54.015 2.550 ;
      RECT 67.815 2.150 68.215 2.550 ;
      RECT 171.615 2.350 173.015 2.400 ;
      RECT 230.665 2.350 232.065 2.400 ;
      RECT 171.555 2.400 173.075 3.100 ;
      RECT 230.605 2.400 232.125 3.100 ;
      RECT 97.990 2.500 109.680 2.900 ;
      RECT 293.520 2.500 305.690 2.900 ;
      RECT 130.360 2.800 130.760 3.200 ;
      RECT 272.920 2.800 273.320 3.200 ;
      RECT 171.615 3.100 173.015 8.215 ;
      RECT 230.665 3.100 232.065 8.215 ;
      RECT 137.080 3.200 137.480 3.600 ;
      RECT 157.240 3.200 157.640 3.600 ;
      RECT 165.880 3.200 166.280 3.600 ;
      RECT 174.520 3.200 174.920 3.600 ;
      RECT 183.160 3.200 183.560 3.600 ;
      RECT 220.120 3.200 220.520 3.600 ;
      RECT 228.760 3.200 229.160 3.600 ;
      RECT 237.400 3.200 237.800 3.600 ;
      RECT 246.040 3.200 246.440 3.600 ;
      RECT 266.200 3.200 266.600 3.600 ;
      RECT 94.350 3.300 109.680 3.700 ;
      RECT 293.520 3.300 309.330 3.700 ;
      RECT 6.365 3.815 13.765 5.370 ;
      RECT 18.615 3.815 22.315 5.370 ;
      RECT 27.165 3.815 34.565 5.370 ;
      RECT 43.115 3.815 54.215 5.370 ;
      RECT 59.065 3.815 62.765 5.370 ;
      RECT 67.615 3.815 78.715 5.370 ;
      RECT 143.490 3.970 148.890 4.370 ;
      RECT 254.790 3.970 260.190 4.370 ;
      RECT 113.040 4.000 113.440 4.400 ;
      RECT 191.320 4.000 191.720 4.400 ;
      RECT 211.960 4.000 212.360 4.400 ;
      RECT 290.240 4.000 290.640 4.400 ;
      RECT 89.690 4.100 109.680 4.500 ;
      RECT 293.520 4.100 313.990 4.500 ;
      RECT 141.790 4.770 150.590 5.170 ;
      RECT 253.090 4.770 261.890 5.170 ;
      RECT 197.890 5.160 198.590 5.560 ;
      RECT 205.090 5.160 205.790 5.560 ;
      RECT 12.785 5.370 13.585 5.600 ;
      RECT 27.345 5.370 28.145 6.300 ;
      RECT 53.235 5.370 54.035 5.600 ;
      RECT 67.795 5.370 68.595 6.300 ;
      RECT 197.940 5.560 198.540 6.200 ;
      RECT 205.140 5.560 205.740 6.200 ;
      RECT 12.785 5.600 27.345 6.300 ;
      RECT 53.235 5.600 67.795 6.300 ;
      RECT 3.715 5.640 7.520 6.040 ;
      RECT 33.410 5.640 37.215 6.040 ;
      RECT 44.165 5.640 45.765 14.115 ;
      RECT 76.065 5.640 77.665 14.115 ;
      RECT 3.715 6.040 6.965 7.240 ;
      RECT 33.965 6.040 37.215 7.240 ;
      RECT 197.940 6.200 198.040 7.600 ;
      RECT 198.440 6.200 198.540 10.370 ;
      RECT 205.140 6.200 205.240 7.600 ;
      RECT 205.640 6.200 205.740 8.815 ;
      RECT 199.000 7.200 199.400 7.600 ;
      RECT 204.280 7.200 204.680 7.600 ;
      RECT 3.715 7.240 5.315 14.115 ;
      RECT 35.615 7.240 37.215 14.115 ;
      RECT 197.940 7.600 198.440 10.370 ;
      RECT 205.140 7.600 205.640 8.815 ;
      RECT 115.965 8.215 117.815 9.770 ;
      RECT 122.665 8.215 124.515 9.770 ;
      RECT 129.365 8.215 131.215 9.770 ;
      RECT 136.065 8.215 137.915 9.770 ;
      RECT 142.765 8.215 144.615 9.770 ;
      RECT 149.465 8.215 151.315 9.770 ;
      RECT 156.165 8.215 158.015 9.770 ;
      RECT 162.865 8.215 166.565 9.770 ;
      RECT 171.415 8.215 175.115 9.770 ;
      RECT 179.965 8.215 183.665 9.770 ;
      RECT 188.515 8.215 192.215 9.770 ;
      RECT 211.465 8.215 215.165 9.770 ;
      RECT 220.015 8.215 223.715 9.770 ;
      RECT 228.565 8.215 232.265 9.770 ;
      RECT 237.115 8.215 240.815 9.770 ;
      RECT 245.665 8.215 247.515 9.770 ;
      RECT 252.365 8.215 254.215 9.770 ;
      RECT 259.065 8.215 260.915 9.770 ;
      RECT 265.765 8.215 267.615 9.770 ;
      RECT 272.465 8.215 274.315 9.770 ;
      RECT 279.165 8.215 281.015 9.770 ;
      RECT 285.865 8.215 287.715 9.770 ;
      RECT 197.545 8.815 197.940 10.370 ;
      RECT 198.540 8.815 199.395 10.370 ;
      RECT 204.245 8.815 206.095 10.370 ;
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
      RECT 105.880 12.700 106.280 13.100 ;
      RECT 297.400 12.700 297.800 13.100 ;
      RECT 139.960 13.200 140.360 13.600 ;
      RECT 141.790 13.200 142.190 13.600 ;
      RECT 148.490 13.200 148.890 13.600 ;
      RECT 153.400 13.200 153.800 13.600 ;
      RECT 249.880 13.200 250.280 13.600 ;
      RECT 254.790 13.200 255.190 13.600 ;
      RECT 261.490 13.200 261.890 13.600 ;
      RECT 263.320 13.200 263.720 13.600 ;
      RECT 104.035 13.935 106.285 15.660 ;
      RECT 106.285 13.935 107.735 15.490 ;
      RECT 295.945 13.935 297.395 15.490 ;
      RECT 297.395 13.935 299.645 15.660 ;
      RECT 123.190 14.100 130.690 14.900 ;
      RECT 136.590 14.100 163.865 14.900 ;
      RECT 165.565 14.100 180.965 14.900 ;
      RECT 222.715 14.100 238.115 14.900 ;
      RECT 239.815 14.100 267.090 14.900 ;
      RECT 272.990 14.100 280.490 14.900 ;
      RECT 2.665 14.115 6.365 15.670 ;
      RECT 15.235 14.115 17.085 15.670 ;
      RECT 23.845 14.115 25.695 15.670 ;
      RECT 34.565 14.115 38.265 15.670 ;
      RECT 43.115 14.115 46.815 15.670 ;
      RECT 55.685 14.115 57.535 15.670 ;
      RECT 64.295 14.115 66.145 15.670 ;
      RECT 75.015 14.115 78.715 15.670 ;
      RECT 83.230 14.860 104.035 15.660 ;
      RECT 299.645 14.860 320.450 15.660 ;
      RECT 116.490 15.200 123.665 16.000 ;
      RECT 130.215 15.200 150.790 16.000 ;
      RECT 182.665 15.200 190.765 16.000 ;
      RECT 212.915 15.200 221.015 16.000 ;
      RECT 252.890 15.200 273.465 16.000 ;
      RECT 280.015 15.200 287.190 16.000 ;
      RECT 107.200 15.760 107.600 16.160 ;
      RECT 296.080 15.760 296.480 16.160 ;
      RECT 1.540 17.000 1.940 17.400 ;
      RECT 38.990 17.000 39.390 17.400 ;
      RECT 41.990 17.000 42.390 17.400 ;
      RECT 79.440 17.000 79.840 17.400 ;
      RECT 0.000 17.700 322.080 18.900 ;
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
      RECT 71.045 0.000 322.080 1.200 ;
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
      RECT 109.720 1.700 110.120 2.100 ;
      RECT 293.560 1.700 293.960 2.100 ;
      RECT 122.160 2.000 122.640 4.700 ;
      RECT 137.040 2.000 137.520 5.200 ;
      RECT 157.200 2.000 157.680 5.200 ;
      RECT 165.840 2.000 166.320 5.200 ;
      RECT 174.480 2.000 174.960 5.200 ;
      RECT 183.120 2.000 183.600 5.200 ;
      RECT 220.080 2.000 220.560 5.200 ;
      RECT 228.720 2.000 229.200 5.200 ;
      RECT 237.360 2.000 237.840 5.200 ;
      RECT 246.000 2.000 246.480 5.200 ;
      RECT 266.160 2.000 266.640 5.200 ;
      RECT 281.040 2.000 281.520 4.700 ;
      RECT 123.640 2.050 124.040 2.450 ;
      RECT 279.640 2.050 280.040 2.450 ;
      RECT 53.615 2.150 54.015 11.700 ;
      RECT 67.815 2.150 68.215 13.100 ;
      RECT 109.720 2.500 110.120 2.900 ;
      RECT 293.560 2.500 293.960 2.900 ;
      RECT 130.360 2.800 130.760 3.200 ;
      RECT 272.920 2.800 273.320 3.200 ;
      RECT 109.720 3.300 110.120 3.700 ;
      RECT 293.560 3.300 293.960 3.700 ;
      RECT 148.490 3.970 148.890 13.600 ;
      RECT 254.790 3.970 255.190 13.600 ;
      RECT 113.040 4.000 113.440 4.400 ;
      RECT 191.320 4.000 191.720 4.400 ;
      RECT 211.960 4.000 212.360 4.400 ;
      RECT 290.240 4.000 290.640 4.400 ;
      RECT 21.010 4.045 21.440 5.155 ;
      RECT 21.440 4.045 22.120 4.600 ;
      RECT 61.460 4.045 61.890 5.155 ;
      RECT 61.890 4.045 62.570 4.600 ;
      RECT 109.720 4.100 110.120 4.500 ;
      RECT 293.560 4.100 293.960 4.500 ;
      RECT 21.440 4.600 22.140 10.690 ;
      RECT 61.890 4.600 62.590 10.690 ;
      RECT 122.160 4.700 123.390 5.100 ;
      RECT 123.390 4.700 123.790 8.445 ;
      RECT 279.890 4.700 280.290 8.445 ;
      RECT 280.290 4.700 281.520 5.100 ;
      RECT 141.790 4.770 142.190 13.600 ;
      RECT 261.490 4.770 261.890 13.600 ;
      RECT 21.165 5.155 21.440 9.930 ;
      RECT 61.615 5.155 61.890 9.930 ;
      RECT 198.960 6.200 199.440 7.600 ;
      RECT 204.240 6.200 204.720 7.600 ;
      RECT 116.540 8.445 117.240 9.000 ;
      RECT 123.240 8.445 123.940 9.000 ;
      RECT 129.940 8.445 130.640 9.000 ;
      RECT 136.640 8.445 137.340 9.000 ;
      RECT 143.340 8.445 144.040 9.000 ;
      RECT 150.040 8.445 150.740 9.000 ;
      RECT 156.740 8.445 157.440 9.000 ;
      RECT 165.615 8.445 166.315 9.000 ;
      RECT 180.215 8.445 180.915 9.000 ;
      RECT 190.015 8.445 190.715 9.000 ;
      RECT 212.965 8.445 213.665 9.000 ;
      RECT 222.765 8.445 223.465 9.000 ;
      RECT 237.365 8.445 238.065 9.000 ;
      RECT 246.240 8.445 246.940 9.000 ;
      RECT 252.940 8.445 253.640 9.000 ;
      RECT 259.640 8.445 260.340 9.000 ;
      RECT 266.340 8.445 267.040 9.000 ;
      RECT 273.040 8.445 273.740 9.000 ;
      RECT 279.740 8.445 280.440 9.000 ;
      RECT 286.440 8.445 287.140 9.000 ;
      RECT 116.490 9.000 117.290 15.600 ;
      RECT 123.190 9.000 123.990 14.500 ;
      RECT 129.890 9.000 130.690 14.500 ;
      RECT 136.590 9.000 137.390 14.500 ;
      RECT 143.290 9.000 144.090 15.600 ;
      RECT 149.990 9.000 150.790 15.600 ;
      RECT 156.690 9.000 157.490 14.500 ;
      RECT 165.565 9.000 166.365 14.500 ;
      RECT 180.165 9.000 180.965 14.500 ;
      RECT 189.965 9.000 190.765 15.600 ;
      RECT 212.915 9.000 213.715 15.600 ;
      RECT 222.715 9.000 223.515 14.500 ;
      RECT 237.315 9.000 238.115 14.500 ;
      RECT 246.190 9.000 246.990 14.500 ;
      RECT 252.890 9.000 253.690 15.600 ;
      RECT 259.590 9.000 260.390 15.600 ;
      RECT 266.290 9.000 267.090 14.500 ;
      RECT 272.990 9.000 273.790 14.500 ;
      RECT 279.690 9.000 280.490 14.500 ;
      RECT 286.390 9.000 287.190 15.600 ;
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
      RECT 105.880 12.700 106.280 13.100 ;
      RECT 297.400 12.700 297.800 13.100 ;
      RECT 139.960 13.200 140.360 13.600 ;
      RECT 153.400 13.200 153.800 13.600 ;
      RECT 249.880 13.200 250.280 13.600 ;
      RECT 263.320 13.200 263.720 13.600 ;
      RECT 123.240 14.500 123.940 14.850 ;
      RECT 129.940 14.500 130.640 14.850 ;
      RECT 136.640 14.500 137.340 14.850 ;
      RECT 156.740 14.500 157.440 14.850 ;
      RECT 165.615 14.500 166.315 14.850 ;
      RECT 180.215 14.500 180.915 14.850 ;
      RECT 222.765 14.500 223.465 14.850 ;
      RECT 237.365 14.500 238.065 14.850 ;
      RECT 246.240 14.500 246.940 14.850 ;
      RECT 266.340 14.500 267.040 14.850 ;
      RECT 273.040 14.500 273.740 14.850 ;
      RECT 279.740 14.500 280.440 14.850 ;
      RECT 116.540 15.600 117.240 15.950 ;
      RECT 143.340 15.600 144.040 15.950 ;
      RECT 150.040 15.600 150.740 15.950 ;
      RECT 190.015 15.600 190.715 15.950 ;
      RECT 212.965 15.600 213.665 15.950 ;
      RECT 252.940 15.600 253.640 15.950 ;
      RECT 259.640 15.600 260.340 15.950 ;
      RECT 286.440 15.600 287.140 15.950 ;
      RECT 107.200 15.760 107.600 16.160 ;
      RECT 296.080 15.760 296.480 16.160 ;
      RECT 1.540 17.000 60.720 17.400 ;
      RECT 61.200 17.000 79.840 17.400 ;
      RECT 0.000 17.700 322.080 18.900 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 322.080 1.200 ;
      RECT 62.200 1.575 62.600 5.200 ;
      RECT 109.720 1.700 110.120 2.100 ;
      RECT 293.560 1.700 293.960 2.100 ;
      RECT 123.640 2.050 166.280 2.450 ;
      RECT 237.400 2.050 280.040 2.450 ;
      RECT 109.720 2.500 110.120 2.900 ;
      RECT 293.560 2.500 293.960 2.900 ;
      RECT 130.360 2.800 183.560 3.200 ;
      RECT 220.120 2.800 273.320 3.200 ;
      RECT 109.720 3.300 110.120 3.700 ;
      RECT 293.560 3.300 293.960 3.700 ;
      RECT 113.040 4.000 191.720 4.400 ;
      RECT 211.960 4.000 290.640 4.400 ;
      RECT 109.720 4.100 110.120 4.500 ;
      RECT 293.560 4.100 293.960 4.500 ;
      RECT 105.880 4.800 106.280 13.100 ;
      RECT 137.080 4.800 137.480 9.600 ;
      RECT 157.240 4.800 157.640 13.200 ;
      RECT 165.880 4.800 166.280 6.600 ;
      RECT 174.520 4.800 174.920 5.200 ;
      RECT 183.160 4.800 183.560 8.000 ;
      RECT 220.120 4.800 220.520 6.600 ;
      RECT 228.760 4.800 229.160 5.200 ;
      RECT 237.400 4.800 237.800 8.000 ;
      RECT 246.040 4.800 246.440 11.400 ;
      RECT 266.200 4.800 266.600 15.000 ;
      RECT 297.400 4.800 297.800 13.100 ;
      RECT 65.080 6.200 65.480 10.900 ;
      RECT 199.000 6.700 199.400 13.200 ;
      RECT 204.280 6.700 204.680 9.600 ;
      RECT 56.440 7.600 56.840 10.900 ;
      RECT 263.320 9.200 263.720 13.600 ;
      RECT 139.960 11.000 140.360 13.600 ;
      RECT 249.880 12.800 250.280 13.600 ;
      RECT 153.400 13.200 153.800 15.000 ;
      RECT 107.200 14.250 107.600 16.160 ;
      RECT 107.600 14.250 123.790 14.650 ;
      RECT 279.890 14.250 296.080 14.650 ;
      RECT 296.080 14.250 296.480 16.160 ;
      RECT 0.000 17.700 322.080 18.900 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 322.080 1.200 ;
      RECT 109.720 1.700 293.960 2.100 ;
      RECT 109.720 2.500 293.960 2.900 ;
      RECT 109.720 3.300 293.960 3.700 ;
      RECT 109.720 4.100 293.960 4.500 ;
      RECT 62.200 4.800 297.800 5.200 ;
      RECT 65.080 6.200 247.840 6.600 ;
      RECT 56.440 7.600 237.800 8.000 ;
      RECT 137.080 9.200 263.720 9.600 ;
      RECT 139.960 11.000 255.960 11.400 ;
      RECT 157.240 12.800 280.280 13.200 ;
      RECT 153.400 14.600 266.600 15.000 ;
      RECT 0.000 17.700 322.080 18.900 ;
  END
END ph_divider_hlo

END LIBRARY
