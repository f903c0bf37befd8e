VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BUF_X4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN BUF_X4 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.460 1.500 0.620 2.205 ;
        RECT 0.095 2.205 0.865 2.415 ;
        RECT 0.460 2.415 0.620 3.600 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.940 0.580 2.200 1.290 ;
        RECT 2.960 0.580 3.220 1.290 ;
        RECT 1.990 1.290 2.150 2.625 ;
        RECT 3.010 1.290 3.170 2.625 ;
        RECT 1.990 2.625 3.265 2.835 ;
        RECT 1.990 2.835 2.150 3.810 ;
        RECT 3.010 2.835 3.170 3.810 ;
        RECT 1.940 3.810 2.200 4.460 ;
        RECT 2.960 3.810 3.220 4.460 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.320 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 4.320 0.000 4.400 0.220 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 0.410 0.220 0.670 1.290 ;
      RECT 1.430 0.220 1.690 1.290 ;
      RECT 2.450 0.220 2.710 1.290 ;
      RECT 3.470 0.220 3.730 1.290 ;
      RECT 4.240 0.220 4.400 2.025 ;
      RECT 0.920 0.580 1.180 1.290 ;
      RECT 0.970 1.290 1.130 1.520 ;
      RECT 1.650 1.470 1.810 1.520 ;
      RECT 0.410 1.500 0.460 1.660 ;
      RECT 0.620 1.500 0.670 1.660 ;
      RECT 0.970 1.520 1.810 1.680 ;
      RECT 1.225 1.680 1.385 3.420 ;
      RECT 1.650 1.680 1.810 1.730 ;
      RECT -0.080 3.015 0.080 4.820 ;
      RECT 4.240 3.015 4.400 4.820 ;
      RECT 1.650 3.370 1.810 3.420 ;
      RECT 0.970 3.420 1.810 3.580 ;
      RECT 0.410 3.440 0.460 3.600 ;
      RECT 0.620 3.440 0.670 3.600 ;
      RECT 0.970 3.580 1.130 3.810 ;
      RECT 1.650 3.580 1.810 3.630 ;
      RECT 0.410 3.810 0.670 4.820 ;
      RECT 0.920 3.810 1.180 4.460 ;
      RECT 1.430 3.810 1.690 4.820 ;
      RECT 2.450 3.810 2.710 4.820 ;
      RECT 3.470 3.810 3.730 4.820 ;
      RECT -0.080 4.820 0.000 5.040 ;
      RECT 4.320 4.820 4.400 5.040 ;
  END
END BUF_X4

END LIBRARY
