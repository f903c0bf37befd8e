VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ABOVE_FAR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.625 0.865 2.835 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.400 3.250 1.040 3.460 ;
  END
END ABOVE_FAR_X1

MACRO BELOW_FAR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.625 0.865 2.835 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.400 2.000 1.040 2.210 ;
  END
END BELOW_FAR_X1

MACRO ABOVE_NEAR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.625 0.865 2.835 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.400 3.110 1.040 3.320 ;
  END
END ABOVE_NEAR_X1

MACRO BELOW_NEAR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.625 0.865 2.835 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.400 2.140 1.040 2.350 ;
  END
END BELOW_NEAR_X1

MACRO BOTH_FAR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.625 0.865 2.835 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.400 3.250 1.040 3.460 ;
      RECT 0.400 2.000 1.040 2.210 ;
  END
END BOTH_FAR_X1

MACRO BOTH_NEAR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.625 0.865 2.835 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.400 3.110 1.040 3.320 ;
      RECT 0.400 2.140 1.040 2.350 ;
  END
END BOTH_NEAR_X1

END LIBRARY
