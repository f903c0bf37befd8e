VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSUP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSUP_X1 0 0 ;
  SIZE 23.040 BY 10.080 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.510 1.400 2.770 2.625 ;
        RECT 2.510 2.625 3.745 2.835 ;
        RECT 2.510 2.835 2.770 3.580 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.720 6.565 18.980 6.825 ;
        RECT 18.720 6.825 20.065 7.035 ;
        RECT 18.720 7.035 18.980 7.625 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 23.040 5.260 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 17.870 0.360 18.130 9.720 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 23.040 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 9.860 23.040 10.300 ;
    END
  END VSS
  PIN VSSH
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 18.350 0.360 18.610 9.720 ;
    END
  END VSSH
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 23.040 0.000 23.120 0.220 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 1.490 0.220 1.750 1.190 ;
      RECT 2.510 0.220 2.770 1.190 ;
      RECT 3.280 0.220 3.440 2.025 ;
      RECT 4.280 0.220 4.440 4.640 ;
      RECT 5.100 0.220 5.360 3.720 ;
      RECT 6.760 0.220 7.020 3.425 ;
      RECT 7.270 0.220 7.530 1.020 ;
      RECT 9.215 0.220 9.505 0.355 ;
      RECT 20.640 0.220 20.800 4.640 ;
      RECT 22.960 0.220 23.120 2.025 ;
      RECT 8.540 0.400 8.830 0.715 ;
      RECT 5.765 0.465 6.205 0.675 ;
      RECT 11.465 0.465 11.905 0.675 ;
      RECT 12.110 0.490 18.675 0.650 ;
      RECT 2.000 0.580 2.260 0.620 ;
      RECT 1.985 0.620 2.275 0.830 ;
      RECT 12.110 0.650 12.370 0.985 ;
      RECT 2.000 0.830 2.260 2.580 ;
      RECT 5.930 0.860 6.190 4.085 ;
      RECT 8.100 0.860 8.360 3.015 ;
      RECT 11.280 0.860 11.540 1.945 ;
      RECT 12.940 0.860 13.200 1.945 ;
      RECT 18.000 0.860 18.260 1.920 ;
      RECT 18.830 0.860 19.090 0.985 ;
      RECT 12.095 0.985 12.385 1.195 ;
      RECT 18.815 0.985 19.105 1.195 ;
      RECT 12.110 1.195 12.370 1.320 ;
      RECT 18.830 1.195 19.090 1.320 ;
      RECT 18.000 1.920 18.625 1.945 ;
      RECT 11.280 1.945 18.625 2.105 ;
      RECT 18.185 2.105 18.625 2.130 ;
      RECT 9.020 2.465 9.180 2.490 ;
      RECT 9.015 2.490 9.505 2.515 ;
      RECT 9.015 2.515 20.270 2.675 ;
      RECT 0.980 2.580 2.260 2.740 ;
      RECT 9.015 2.675 9.505 2.700 ;
      RECT 9.020 2.700 9.180 2.835 ;
      RECT 0.980 2.740 1.240 4.200 ;
      RECT 2.000 2.740 2.260 4.200 ;
      RECT 14.775 2.990 15.065 3.015 ;
      RECT -0.080 3.015 0.080 4.820 ;
      RECT 3.280 3.015 3.440 4.820 ;
      RECT 7.685 3.015 15.065 3.175 ;
      RECT 22.960 3.015 23.120 4.820 ;
      RECT 7.685 3.175 7.945 3.215 ;
      RECT 14.775 3.175 15.065 3.200 ;
      RECT 9.020 3.355 9.180 3.380 ;
      RECT 9.015 3.380 9.505 3.590 ;
      RECT 6.760 3.425 7.530 3.585 ;
      RECT 8.100 3.425 8.360 4.060 ;
      RECT 13.055 3.490 13.345 3.515 ;
      RECT 17.855 3.490 18.145 3.515 ;
      RECT 10.410 3.515 19.850 3.675 ;
      RECT 6.760 3.585 7.020 3.720 ;
      RECT 9.020 3.590 9.180 3.905 ;
      RECT 13.055 3.675 13.345 3.700 ;
      RECT 17.855 3.675 18.145 3.700 ;
      RECT 0.470 3.790 0.730 4.820 ;
      RECT 1.490 3.790 1.750 4.820 ;
      RECT 2.510 3.790 2.770 4.820 ;
      RECT 8.085 4.060 8.375 4.085 ;
      RECT 11.615 4.060 11.905 4.085 ;
      RECT 15.965 4.060 16.405 4.270 ;
      RECT 5.930 4.085 14.125 4.245 ;
      RECT 8.085 4.245 8.375 4.270 ;
      RECT 11.615 4.245 11.905 4.270 ;
      RECT 12.095 4.430 12.535 4.640 ;
      RECT 12.940 4.430 13.710 4.640 ;
      RECT 14.015 4.430 14.305 4.455 ;
      RECT 14.775 4.430 15.215 4.640 ;
      RECT 17.170 4.430 17.655 4.640 ;
      RECT 10.410 4.440 11.540 4.600 ;
      RECT 14.015 4.455 14.540 4.615 ;
      RECT 11.280 4.600 11.540 4.615 ;
      RECT 14.015 4.615 14.305 4.640 ;
      RECT -0.080 4.820 0.000 5.260 ;
      RECT 23.040 4.820 23.120 5.260 ;
      RECT -0.080 5.260 0.080 7.065 ;
      RECT 3.280 5.260 3.440 7.065 ;
      RECT 22.960 5.260 23.120 7.065 ;
      RECT 4.280 5.440 4.440 9.860 ;
      RECT 17.215 5.440 17.655 5.650 ;
      RECT 20.640 5.440 20.800 9.860 ;
      RECT 11.280 5.465 11.540 5.490 ;
      RECT 12.110 5.465 12.880 5.490 ;
      RECT 15.000 5.465 15.260 6.275 ;
      RECT 11.280 5.490 11.905 5.700 ;
      RECT 12.095 5.490 12.880 5.625 ;
      RECT 12.095 5.625 12.535 5.700 ;
      RECT 17.380 5.650 17.640 6.615 ;
      RECT 11.280 5.700 11.540 5.725 ;
      RECT 12.110 5.700 12.370 5.725 ;
      RECT 10.655 5.910 11.095 5.935 ;
      RECT 5.930 5.935 11.955 6.095 ;
      RECT 5.930 6.095 6.190 9.220 ;
      RECT 10.655 6.095 11.095 6.120 ;
      RECT 13.810 6.275 15.260 6.435 ;
      RECT 7.935 6.280 8.375 6.490 ;
      RECT 7.270 6.305 7.530 9.860 ;
      RECT 5.100 6.360 5.360 9.860 ;
      RECT 6.760 6.360 7.020 9.860 ;
      RECT 17.890 6.565 18.150 6.990 ;
      RECT 16.190 6.615 17.640 6.775 ;
      RECT 17.855 6.990 18.150 7.200 ;
      RECT 17.890 7.200 18.150 7.625 ;
      RECT 10.655 7.810 10.945 7.835 ;
      RECT 14.015 7.810 14.305 7.835 ;
      RECT 10.655 7.835 18.565 7.995 ;
      RECT 10.655 7.995 10.945 8.020 ;
      RECT 14.015 7.995 14.305 8.020 ;
      RECT -0.080 8.055 0.080 9.860 ;
      RECT 3.280 8.055 3.440 9.860 ;
      RECT 22.960 8.055 23.120 9.860 ;
      RECT 12.095 8.380 12.385 8.405 ;
      RECT 17.855 8.380 18.145 8.405 ;
      RECT 10.410 8.405 19.850 8.565 ;
      RECT 12.095 8.565 12.385 8.590 ;
      RECT 17.855 8.565 18.145 8.590 ;
      RECT 9.020 9.015 9.180 9.860 ;
      RECT 5.765 9.405 6.205 9.615 ;
      RECT -0.080 9.860 0.000 10.080 ;
      RECT 23.040 9.860 23.120 10.080 ;
    LAYER Metal2 ;
      RECT 9.260 0.105 9.460 3.630 ;
      RECT 5.960 0.425 6.160 0.625 ;
      RECT 8.585 0.425 8.785 5.185 ;
      RECT 11.660 0.425 11.860 5.740 ;
      RECT 2.030 0.580 2.230 0.625 ;
      RECT 2.030 0.625 6.160 0.825 ;
      RECT 2.030 0.825 2.230 0.870 ;
      RECT 12.140 0.945 12.340 4.680 ;
      RECT 18.860 0.945 19.060 7.075 ;
      RECT 3.500 2.585 3.700 9.325 ;
      RECT 14.820 2.950 15.020 4.680 ;
      RECT 13.100 3.450 13.300 4.680 ;
      RECT 8.130 4.020 8.330 6.530 ;
      RECT 16.010 4.020 16.210 5.185 ;
      RECT 14.060 4.390 14.260 8.060 ;
      RECT 17.410 4.390 17.610 5.690 ;
      RECT 12.140 5.450 12.340 8.630 ;
      RECT 10.700 5.870 10.900 8.060 ;
      RECT 3.500 9.325 6.160 9.525 ;
      RECT 5.960 9.525 6.160 9.655 ;
  END
END LSUP_X1

END LIBRARY
