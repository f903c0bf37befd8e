VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OBS_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.625 0.865 2.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 1.360 0.220 1.520 2.025 ;
    LAYER Metal2 ;
      RECT 0.000 4.200 0.200 4.600 ;
      RECT 1.240 0.600 1.440 1.200 ;
      RECT 0.600 0.000 0.800 ;
      RECT 0.600 4.640 0.800 5.040 ;
    LAYER Metal3 ;
      RECT 0.000 4.840 1.440 5.040 ;
  END
END OBS_X1

END LIBRARY
