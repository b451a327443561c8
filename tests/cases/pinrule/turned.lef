# D offers a Via1 on tracks 0.24 and 0.72 only turned, side enclosure along x;
# Q is the same shape with stubs one grid step short of the endcap
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pin_turned
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_turned 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE skordel_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.3 0.345 2.59 ;
        RECT 0.345 2.3 0.615 2.46 ;
        RECT 0.615 2.3 0.825 2.59 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 3.3 0.345 3.585 ;
        RECT 0.345 3.3 0.615 3.46 ;
        RECT 0.615 3.3 0.825 3.585 ;
    END
  END Q
END pin_turned

END LIBRARY
