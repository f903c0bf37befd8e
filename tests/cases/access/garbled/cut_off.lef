VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO GARBLED_X1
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
