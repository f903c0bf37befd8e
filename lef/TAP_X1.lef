VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TAP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TAP_X1 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.480 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 0.480 0.000 0.560 0.220 ;
      RECT -0.080 0.220 0.080 0.470 ;
      RECT 0.400 0.220 0.560 0.470 ;
      RECT -0.080 4.570 0.080 4.820 ;
      RECT 0.400 4.570 0.560 4.820 ;
      RECT -0.080 4.820 0.000 5.040 ;
      RECT 0.480 4.820 0.560 5.040 ;
  END
END TAP_X1

END LIBRARY
