VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.16 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  SPACING 0.22 ;
  WIDTH 0.19 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  OFFSET 0.0 ;
  WIDTH 0.20 ;
END Metal2

LAYER Via2
  TYPE CUT ;
  SPACING 0.22 ;
  WIDTH 0.19 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.20 ;
END Metal3

LAYER TopMetal1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 3.28 ;
  OFFSET 1.64 ;
  WIDTH 1.64 ;
END TopMetal1

END LIBRARY
