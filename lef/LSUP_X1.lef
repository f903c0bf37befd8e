VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSUP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSUP_X1 0 0 ;
  SIZE 21.120 BY 10.080 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.650 1.280 3.910 2.625 ;
        RECT 3.650 2.625 4.705 2.835 ;
        RECT 3.650 2.835 3.910 3.580 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.900 5.465 17.160 6.825 ;
        RECT 16.900 6.825 18.145 7.035 ;
        RECT 16.900 7.035 17.160 7.625 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 21.120 5.260 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 16.430 0.360 16.690 9.720 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.120 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 9.860 21.120 10.300 ;
    END
  END VSS
  PIN VSSH
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 15.950 0.360 16.210 9.720 ;
    END
  END VSSH
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 21.120 0.000 21.200 0.220 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 1.610 0.220 1.870 1.070 ;
      RECT 2.630 0.220 2.890 1.070 ;
      RECT 3.650 0.220 3.910 1.070 ;
      RECT 4.240 0.220 4.400 2.025 ;
      RECT 5.240 0.220 5.400 4.640 ;
      RECT 6.060 0.220 6.320 3.720 ;
      RECT 7.720 0.220 7.980 3.720 ;
      RECT 18.820 0.220 18.980 4.640 ;
      RECT 21.040 0.220 21.200 2.025 ;
      RECT 6.725 0.465 7.165 0.675 ;
      RECT 12.425 0.465 12.865 0.675 ;
      RECT 13.070 0.490 16.755 0.650 ;
      RECT 2.120 0.580 2.380 0.620 ;
      RECT 3.140 0.580 3.400 2.580 ;
      RECT 2.105 0.620 2.395 0.830 ;
      RECT 13.070 0.650 13.330 0.985 ;
      RECT 2.120 0.830 2.380 2.580 ;
      RECT 6.890 0.860 7.150 4.085 ;
      RECT 12.240 0.860 12.500 1.945 ;
      RECT 13.900 0.860 14.160 1.945 ;
      RECT 16.080 0.860 16.340 1.920 ;
      RECT 16.910 0.860 17.170 1.125 ;
      RECT 13.055 0.985 13.345 1.195 ;
      RECT 16.895 1.125 17.185 1.335 ;
      RECT 13.070 1.195 13.330 1.320 ;
      RECT 16.910 1.335 17.170 1.600 ;
      RECT 15.935 1.920 16.340 1.945 ;
      RECT 12.240 1.945 16.340 2.105 ;
      RECT 15.935 2.105 16.225 2.130 ;
      RECT 9.980 2.465 10.140 2.490 ;
      RECT 9.975 2.490 10.465 2.515 ;
      RECT 9.975 2.515 18.520 2.675 ;
      RECT 0.095 2.555 0.385 2.580 ;
      RECT 0.095 2.580 3.400 2.740 ;
      RECT 9.975 2.675 10.465 2.700 ;
      RECT 9.980 2.700 10.140 3.905 ;
      RECT 0.095 2.740 0.385 2.765 ;
      RECT 1.100 2.740 1.360 4.290 ;
      RECT 2.120 2.740 2.380 4.290 ;
      RECT 3.140 2.740 3.400 4.290 ;
      RECT -0.080 3.015 0.080 4.820 ;
      RECT 4.240 3.015 4.400 4.820 ;
      RECT 21.040 3.015 21.200 4.820 ;
      RECT 14.015 3.490 14.305 3.515 ;
      RECT 16.415 3.490 16.705 3.515 ;
      RECT 11.510 3.515 17.890 3.675 ;
      RECT 14.015 3.675 14.305 3.700 ;
      RECT 16.415 3.675 16.705 3.700 ;
      RECT 0.590 3.790 0.850 4.820 ;
      RECT 1.610 3.790 1.870 4.820 ;
      RECT 2.630 3.790 2.890 4.820 ;
      RECT 3.650 3.790 3.910 4.820 ;
      RECT 9.045 4.060 9.335 4.085 ;
      RECT 12.575 4.060 12.865 4.085 ;
      RECT 6.890 4.085 15.085 4.245 ;
      RECT 9.045 4.245 9.335 4.270 ;
      RECT 12.575 4.245 12.865 4.270 ;
      RECT 13.055 4.430 13.495 4.640 ;
      RECT 13.900 4.430 14.670 4.640 ;
      RECT 15.240 4.430 15.745 4.640 ;
      RECT 11.370 4.440 12.500 4.600 ;
      RECT 12.240 4.600 12.500 4.615 ;
      RECT -0.080 4.820 0.000 5.260 ;
      RECT 21.120 4.820 21.200 5.260 ;
      RECT -0.080 5.260 0.080 7.065 ;
      RECT 0.410 5.260 0.670 6.290 ;
      RECT 1.430 5.260 1.690 6.290 ;
      RECT 2.450 5.260 2.710 6.290 ;
      RECT 4.240 5.260 4.400 7.065 ;
      RECT 21.040 5.260 21.200 7.065 ;
      RECT 5.240 5.440 5.400 9.860 ;
      RECT 18.820 5.440 18.980 9.860 ;
      RECT 12.240 5.465 12.500 5.490 ;
      RECT 13.070 5.465 13.330 5.490 ;
      RECT 13.900 5.465 14.160 6.275 ;
      RECT 14.730 5.465 14.990 6.615 ;
      RECT 15.560 5.465 15.820 5.490 ;
      RECT 16.070 5.465 16.330 6.440 ;
      RECT 12.240 5.490 12.865 5.700 ;
      RECT 13.055 5.490 13.495 5.700 ;
      RECT 15.455 5.490 15.885 5.700 ;
      RECT 12.240 5.700 12.500 5.725 ;
      RECT 13.070 5.700 13.330 5.725 ;
      RECT 15.560 5.700 15.820 7.835 ;
      RECT 0.920 5.790 1.180 7.340 ;
      RECT 1.940 5.790 2.200 7.340 ;
      RECT 11.615 5.910 12.055 5.935 ;
      RECT 6.890 5.935 12.915 6.095 ;
      RECT 16.895 5.960 16.900 6.170 ;
      RECT 17.160 5.960 17.185 6.170 ;
      RECT 6.890 6.095 7.150 9.220 ;
      RECT 11.615 6.095 12.055 6.120 ;
      RECT 13.485 6.275 14.160 6.435 ;
      RECT 8.895 6.280 9.335 6.490 ;
      RECT 8.230 6.305 8.490 9.860 ;
      RECT 6.060 6.360 6.320 9.860 ;
      RECT 7.720 6.360 7.980 9.860 ;
      RECT 16.070 6.440 16.705 6.650 ;
      RECT 0.410 6.500 0.670 7.245 ;
      RECT 14.315 6.615 14.990 6.775 ;
      RECT 16.070 6.650 16.330 7.625 ;
      RECT 14.895 6.955 15.335 7.165 ;
      RECT 0.095 7.245 0.670 7.455 ;
      RECT 0.920 7.340 2.200 7.500 ;
      RECT 0.410 7.455 0.670 8.590 ;
      RECT 0.920 7.500 1.180 9.250 ;
      RECT 11.615 7.810 11.905 7.835 ;
      RECT 11.615 7.835 16.745 7.995 ;
      RECT 11.615 7.995 11.905 8.020 ;
      RECT -0.080 8.055 0.080 9.860 ;
      RECT 4.240 8.055 4.400 9.860 ;
      RECT 21.040 8.055 21.200 9.860 ;
      RECT 13.055 8.380 13.345 8.405 ;
      RECT 16.415 8.380 16.705 8.405 ;
      RECT 11.510 8.405 17.890 8.565 ;
      RECT 13.055 8.565 13.345 8.590 ;
      RECT 16.415 8.565 16.705 8.590 ;
      RECT 0.410 8.800 0.670 9.860 ;
      RECT 1.430 8.800 1.690 9.860 ;
      RECT 9.980 9.015 10.140 9.860 ;
      RECT 0.905 9.250 1.195 9.460 ;
      RECT 6.725 9.405 7.165 9.615 ;
      RECT 0.920 9.460 1.180 9.500 ;
      RECT -0.080 9.860 0.000 10.080 ;
      RECT 21.120 9.860 21.200 10.080 ;
    LAYER Metal2 ;
      RECT 10.220 -0.145 10.420 2.740 ;
      RECT 6.920 0.425 7.120 0.625 ;
      RECT 12.620 0.425 12.820 5.740 ;
      RECT 2.150 0.580 2.350 0.625 ;
      RECT 2.150 0.625 7.120 0.825 ;
      RECT 2.150 0.825 2.350 0.870 ;
      RECT 13.100 0.945 13.300 4.680 ;
      RECT 16.940 1.085 17.140 6.210 ;
      RECT 0.140 2.515 0.340 7.495 ;
      RECT 14.060 3.450 14.260 4.680 ;
      RECT 9.090 4.020 9.290 6.530 ;
      RECT 15.500 4.390 15.700 5.740 ;
      RECT 15.090 4.895 15.290 7.205 ;
      RECT 13.100 5.450 13.300 8.630 ;
      RECT 11.660 5.870 11.860 8.060 ;
      RECT 0.950 9.210 1.150 9.255 ;
      RECT 0.950 9.255 7.120 9.455 ;
      RECT 0.950 9.455 1.150 9.500 ;
      RECT 6.920 9.455 7.120 9.655 ;
  END
END LSUP_X1

END LIBRARY
