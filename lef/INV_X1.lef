VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X1 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 1.230 0.480 2.205 ;
        RECT 0.095 2.205 0.865 2.415 ;
        RECT 0.320 2.415 0.480 3.690 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.170 0.580 1.430 2.625 ;
        RECT 1.055 2.625 1.825 2.835 ;
        RECT 1.170 2.835 1.430 4.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.400 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 2.400 0.000 2.480 0.220 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 0.660 0.220 0.920 1.240 ;
      RECT 1.680 0.220 1.940 1.240 ;
      RECT 2.320 0.220 2.480 2.025 ;
      RECT -0.080 3.015 0.080 4.820 ;
      RECT 2.320 3.015 2.480 4.820 ;
      RECT 0.660 3.680 0.920 4.820 ;
      RECT 1.680 3.680 1.940 4.820 ;
      RECT -0.080 4.820 0.000 5.040 ;
      RECT 2.400 4.820 2.480 5.040 ;
  END
END INV_X1

END LIBRARY
