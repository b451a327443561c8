# D is one grid step short of the Via1 side enclosure
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pin_side_short
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_side_short 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE skordel_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.4 0.865 2.605 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END pin_side_short

END LIBRARY
