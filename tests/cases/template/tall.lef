VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tall
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.045 ;
  SYMMETRY X Y ;
  SITE skordel_site ;
END tall

END LIBRARY
