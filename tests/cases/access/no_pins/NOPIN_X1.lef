VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO NOPIN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  OBS
    LAYER Metal1 ;
      RECT 0.095 2.625 0.865 2.835 ;
  END
END NOPIN_X1

END LIBRARY
