VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN probe_1 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.895 0.865 2.105 ;
    END
  END A
END probe_1

END LIBRARY
