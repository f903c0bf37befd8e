VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X1 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE meso_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.190 0.925 2.205 ;
        RECT 0.095 2.205 0.925 2.415 ;
        RECT -0.160 2.415 0.150 3.580 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.920 0.525 1.520 0.735 ;
        RECT 0.920 0.735 1.180 0.980 ;
        RECT 1.360 0.735 1.520 2.625 ;
        RECT 1.360 2.625 1.825 2.835 ;
        RECT 1.360 2.835 1.520 3.885 ;
        RECT 0.920 3.790 1.180 3.885 ;
        RECT 0.920 3.885 1.520 4.095 ;
        RECT 0.920 4.095 1.180 4.450 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.080 0.000 0.000 0.220 ;
      RECT 1.920 0.000 2.000 0.220 ;
      RECT -0.080 0.220 0.080 2.025 ;
      RECT 0.410 0.220 0.670 0.980 ;
      RECT 1.840 0.220 2.000 2.025 ;
      RECT -0.080 3.015 0.080 4.820 ;
      RECT 1.840 3.015 2.000 4.820 ;
      RECT 0.410 3.790 0.670 4.820 ;
      RECT -0.080 4.820 0.000 5.040 ;
      RECT 1.920 4.820 2.000 5.040 ;
  END
END INV_X1

END LIBRARY
