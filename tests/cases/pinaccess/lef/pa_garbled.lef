VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_garbled
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_garbled 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDH ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1 0.4 2.2 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 1 0.88
