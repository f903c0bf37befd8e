VERSION 5.8 ;

SITE meso_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END meso_site

END LIBRARY
