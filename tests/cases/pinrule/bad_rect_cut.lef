# file cut in the middle of a RECT line
VERSION 5.8 ;

MACRO pin_bad
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SITE skordel_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.4 0.8