# D reaches three tracks, Q one; Q comes first
VERSION 5.8 ;

MACRO pin_order
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SITE skordel_site ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.4 0.865 3.61 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.4 1.345 2.61 ;
    END
  END D
END pin_order

END LIBRARY
