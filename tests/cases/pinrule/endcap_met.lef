# D reaches tracks 0.24 and 0.72, the Via1 endcap exactly met at both ends
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pin_endcap_met
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_endcap_met 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE skordel_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.4 0.865 2.61 ;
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
END pin_endcap_met

END LIBRARY
