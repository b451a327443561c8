VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO short
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.035 ;
  SYMMETRY X Y ;
  SITE skordel_site ;
END short

END LIBRARY
