VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ISOLO_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ISOLO_X1 0 0 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.750 1.190 1.910 2.205 ;
        RECT 1.535 2.205 2.305 2.415 ;
        RECT 2.140 2.415 2.300 2.625 ;
        RECT 1.535 2.625 2.305 2.835 ;
        RECT 2.140 2.835 2.300 3.580 ;
    END
  END D
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.180 1.190 4.340 2.205 ;
        RECT 3.935 2.205 4.705 2.415 ;
        RECT 4.180 2.415 4.340 2.625 ;
        RECT 3.935 2.625 4.705 2.835 ;
        RECT 4.180 2.835 4.340 3.580 ;
    END
  END ISO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.410 0.580 0.670 2.205 ;
        RECT 0.095 2.205 0.865 2.415 ;
        RECT 0.410 2.415 0.670 2.625 ;
        RECT 0.095 2.625 0.865 2.835 ;
        RECT 0.410 2.835 0.670 4.450 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.800 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 4.800 0.000 4.880 0.220 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 0.920 0.220 1.180 0.980 ;
      RECT 3.110 0.220 3.370 0.980 ;
      RECT 4.130 0.220 4.390 0.980 ;
      RECT 4.720 0.220 4.880 2.025 ;
      RECT 1.360 0.525 2.350 0.735 ;
      RECT 2.600 0.580 2.860 0.980 ;
      RECT 3.620 0.580 3.880 1.190 ;
      RECT 1.360 0.735 1.520 1.190 ;
      RECT 2.090 0.735 2.350 0.980 ;
      RECT 2.140 0.980 2.300 1.190 ;
      RECT 0.920 1.190 1.520 1.350 ;
      RECT 1.700 1.190 1.750 1.350 ;
      RECT 1.910 1.190 1.960 1.350 ;
      RECT 2.140 1.190 2.810 1.350 ;
      RECT 3.110 1.190 3.880 1.350 ;
      RECT 4.130 1.190 4.180 1.350 ;
      RECT 4.340 1.190 4.390 1.350 ;
      RECT 1.045 1.350 1.205 3.420 ;
      RECT 2.650 1.350 2.810 3.790 ;
      RECT 3.160 1.350 3.320 3.420 ;
      RECT -0.080 3.015 0.080 4.820 ;
      RECT 4.720 3.015 4.880 4.820 ;
      RECT 0.920 3.420 1.205 3.580 ;
      RECT 2.090 3.420 2.140 3.580 ;
      RECT 2.300 3.420 2.350 3.580 ;
      RECT 3.110 3.420 3.880 3.580 ;
      RECT 4.130 3.420 4.180 3.580 ;
      RECT 4.340 3.420 4.390 3.580 ;
      RECT 3.620 3.580 3.880 4.450 ;
      RECT 0.920 3.790 1.180 4.820 ;
      RECT 2.090 3.790 2.350 4.820 ;
      RECT 2.600 3.790 2.860 4.450 ;
      RECT 3.110 3.790 3.370 4.820 ;
      RECT 4.130 3.790 4.390 4.820 ;
      RECT -0.080 4.820 0.000 5.040 ;
      RECT 4.800 4.820 4.880 5.040 ;
  END
END ISOLO_X1

END LIBRARY
