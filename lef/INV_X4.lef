VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X4 0 0 ;
  SIZE 3.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 1.140 0.480 2.205 ;
        RECT 0.095 2.205 0.865 2.415 ;
        RECT 0.320 2.415 0.480 3.630 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 0.580 1.420 1.260 ;
        RECT 2.180 0.580 2.440 1.260 ;
        RECT 1.160 1.260 2.440 1.420 ;
        RECT 2.180 1.420 2.440 2.625 ;
        RECT 2.015 2.625 2.785 2.835 ;
        RECT 2.180 2.835 2.440 3.350 ;
        RECT 1.160 3.350 2.440 3.510 ;
        RECT 1.160 3.510 1.420 4.460 ;
        RECT 2.180 3.510 2.440 4.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 3.360 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 3.360 0.000 3.440 0.220 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 0.650 0.220 0.910 1.080 ;
      RECT 1.670 0.220 1.930 1.080 ;
      RECT 2.690 0.220 2.950 1.080 ;
      RECT 3.280 0.220 3.440 2.025 ;
      RECT -0.080 3.015 0.080 4.820 ;
      RECT 3.280 3.015 3.440 4.820 ;
      RECT 0.650 3.690 0.910 4.820 ;
      RECT 1.670 3.690 1.930 4.820 ;
      RECT 2.690 3.690 2.950 4.820 ;
      RECT -0.080 4.820 0.000 5.040 ;
      RECT 3.360 4.820 3.440 5.040 ;
  END
END INV_X4

END LIBRARY
