VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wide
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.485 BY 5.04 ;
  SYMMETRY X Y ;
  SITE skordel_site ;
END wide

END LIBRARY
