VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSUP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSUP_X1 0 0 ;
  SIZE 15.360 BY 10.080 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.730 1.490 1.990 2.520 ;
        RECT 1.730 2.520 2.785 2.680 ;
        RECT 1.730 2.680 1.990 3.580 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.920 5.465 11.180 7.625 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 15.360 5.260 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 9.710 0.360 9.970 9.720 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
        RECT 0.000 9.860 15.360 10.300 ;
    END
  END VSS
  PIN VSSH
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 11.630 0.360 11.890 9.720 ;
    END
  END VSSH
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 15.360 0.000 15.440 0.220 ;
      RECT -0.080 0.220 0.080 0.470 ;
      RECT 0.710 0.220 0.970 1.280 ;
      RECT 1.730 0.220 1.990 1.280 ;
      RECT 2.320 0.220 2.480 0.470 ;
      RECT 3.320 0.220 3.480 4.640 ;
      RECT 4.970 0.220 5.230 3.720 ;
      RECT 12.840 0.220 13.000 4.640 ;
      RECT 15.280 0.220 15.440 0.470 ;
      RECT 4.265 0.465 4.705 0.675 ;
      RECT 11.135 0.465 11.575 0.675 ;
      RECT 5.800 0.490 8.360 0.650 ;
      RECT 8.750 0.490 10.035 0.650 ;
      RECT 1.220 0.580 1.480 0.620 ;
      RECT 1.205 0.620 1.495 0.830 ;
      RECT 5.800 0.650 6.060 4.085 ;
      RECT 8.750 0.650 9.010 0.985 ;
      RECT 1.220 0.830 1.480 2.580 ;
      RECT 4.140 0.860 4.400 4.085 ;
      RECT 7.920 0.860 8.180 1.945 ;
      RECT 9.360 0.860 9.620 1.945 ;
      RECT 10.190 0.860 10.450 1.010 ;
      RECT 10.735 0.860 10.995 0.985 ;
      RECT 11.565 0.860 11.825 0.985 ;
      RECT 8.735 0.985 9.025 1.195 ;
      RECT 10.655 0.985 10.995 1.010 ;
      RECT 11.565 0.985 11.905 1.195 ;
      RECT 10.190 1.010 10.995 1.170 ;
      RECT 10.190 1.170 10.450 1.620 ;
      RECT 10.655 1.170 10.995 1.195 ;
      RECT 8.750 1.195 9.010 1.320 ;
      RECT 10.735 1.195 10.995 1.320 ;
      RECT 11.565 1.195 11.825 1.945 ;
      RECT 7.920 1.945 11.825 2.105 ;
      RECT 6.720 2.465 6.880 2.490 ;
      RECT 6.720 2.490 7.305 2.515 ;
      RECT 6.720 2.515 8.110 2.675 ;
      RECT 0.095 2.555 0.385 2.580 ;
      RECT 0.095 2.580 1.480 2.740 ;
      RECT 6.720 2.675 7.305 2.700 ;
      RECT 6.720 2.700 6.880 3.905 ;
      RECT 0.095 2.740 0.385 2.765 ;
      RECT 1.220 2.740 1.480 4.450 ;
      RECT 9.695 3.490 9.985 3.515 ;
      RECT 7.965 3.515 11.965 3.675 ;
      RECT 9.695 3.675 9.985 3.700 ;
      RECT 0.710 3.790 0.970 4.820 ;
      RECT 1.730 3.790 1.990 4.820 ;
      RECT 8.255 4.060 8.545 4.085 ;
      RECT 4.140 4.085 10.765 4.245 ;
      RECT 8.255 4.245 8.545 4.270 ;
      RECT 8.735 4.430 9.175 4.640 ;
      RECT 9.695 4.430 10.350 4.455 ;
      RECT 11.135 4.430 11.425 4.455 ;
      RECT 9.580 4.455 10.350 4.615 ;
      RECT 10.920 4.455 11.425 4.615 ;
      RECT -0.080 4.570 0.080 4.820 ;
      RECT 2.320 4.570 2.480 4.820 ;
      RECT 15.280 4.570 15.440 4.820 ;
      RECT 9.695 4.615 10.350 4.640 ;
      RECT 11.135 4.615 11.425 4.640 ;
      RECT -0.080 4.820 0.000 5.260 ;
      RECT 15.360 4.820 15.440 5.260 ;
      RECT -0.080 5.260 0.080 5.510 ;
      RECT 0.410 5.260 0.670 6.290 ;
      RECT 1.430 5.260 1.690 6.290 ;
      RECT 2.320 5.260 2.480 5.510 ;
      RECT 15.280 5.260 15.440 5.510 ;
      RECT 3.320 5.440 3.480 9.860 ;
      RECT 8.255 5.440 8.545 5.465 ;
      RECT 9.695 5.440 10.350 5.465 ;
      RECT 12.840 5.440 13.000 9.860 ;
      RECT 8.255 5.465 9.010 5.625 ;
      RECT 9.580 5.465 10.350 5.625 ;
      RECT 8.255 5.625 8.545 5.650 ;
      RECT 9.695 5.625 10.350 5.650 ;
      RECT 10.090 5.650 10.350 7.625 ;
      RECT 0.920 5.790 1.180 9.250 ;
      RECT 9.215 5.810 9.505 5.835 ;
      RECT 4.140 5.835 9.505 5.995 ;
      RECT 10.655 5.960 10.920 6.170 ;
      RECT 4.140 5.995 4.400 9.220 ;
      RECT 5.800 5.995 6.060 9.220 ;
      RECT 9.215 5.995 9.505 6.020 ;
      RECT 4.970 6.360 5.230 9.860 ;
      RECT 0.410 6.500 0.670 7.315 ;
      RECT 0.095 7.315 0.670 7.525 ;
      RECT 0.410 7.525 0.670 9.010 ;
      RECT 9.215 7.810 9.505 7.835 ;
      RECT 11.135 7.810 11.425 7.835 ;
      RECT 9.215 7.835 11.425 7.995 ;
      RECT 9.215 7.995 9.505 8.020 ;
      RECT 11.135 7.995 11.425 8.020 ;
      RECT 9.695 8.380 9.985 8.405 ;
      RECT 7.965 8.405 11.965 8.565 ;
      RECT 9.695 8.565 9.985 8.590 ;
      RECT 6.720 9.015 6.880 9.860 ;
      RECT 0.410 9.220 0.670 9.860 ;
      RECT 1.430 9.220 1.690 9.860 ;
      RECT 0.905 9.250 1.195 9.460 ;
      RECT 4.265 9.405 4.705 9.615 ;
      RECT 0.920 9.460 1.180 9.500 ;
      RECT -0.080 9.610 0.080 9.860 ;
      RECT 2.320 9.610 2.480 9.860 ;
      RECT 15.280 9.610 15.440 9.860 ;
      RECT -0.080 9.860 0.000 10.080 ;
      RECT 15.360 9.860 15.440 10.080 ;
    LAYER Metal2 ;
      RECT 6.860 -0.145 7.060 2.740 ;
      RECT 4.460 0.425 4.660 0.625 ;
      RECT 11.180 0.425 11.380 8.060 ;
      RECT 1.250 0.580 1.450 0.625 ;
      RECT 1.250 0.625 4.660 0.825 ;
      RECT 1.250 0.825 1.450 0.870 ;
      RECT 8.780 0.945 8.980 4.680 ;
      RECT 10.700 0.945 10.900 6.210 ;
      RECT 0.140 2.515 0.340 7.565 ;
      RECT 8.300 4.020 8.500 5.690 ;
      RECT 9.260 5.770 9.460 8.060 ;
      RECT 0.950 9.210 1.150 9.255 ;
      RECT 0.950 9.255 4.660 9.455 ;
      RECT 0.950 9.455 1.150 9.500 ;
      RECT 4.460 9.455 4.660 9.655 ;
  END
END LSUP_X1

END LIBRARY
