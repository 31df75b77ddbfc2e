VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iso_and_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iso_and_x1 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDH ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 1.55 0.67 1.85 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.55 1.18 1.85 ;
    END
  END EN
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.945 4.35 1.105 5.005 ;
        RECT 0.87 5.005 1.18 5.315 ;
        RECT 0.945 6.41 1.105 6.445 ;
        RECT 0.87 6.445 1.18 6.755 ;
        RECT 0.945 6.755 1.105 7.01 ;
      LAYER Metal2 ;
        RECT 0.88 5.015 1.17 5.305 ;
        RECT 0.925 5.305 1.125 6.455 ;
        RECT 0.88 6.455 1.17 6.745 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.58 0.34 3.56 ;
        RECT 1.2 2.58 1.36 3.56 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.435 4 0.595 5.29 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 1.2 0.22 1.36 1.1 ;
        RECT 0.435 6.41 0.595 7.34 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.5 0.34 0.805 ;
      RECT 0.69 0.5 0.85 1.1 ;
      RECT 0.105 0.805 0.415 1.115 ;
      RECT 1.405 2.005 1.715 2.08 ;
      RECT 1.405 2.08 1.76 2.315 ;
      RECT 1.6 2.315 1.76 3.12 ;
      RECT 0.69 2.58 0.85 2.605 ;
      RECT 0.615 2.605 0.925 2.915 ;
      RECT 0.69 2.915 0.85 3.18 ;
      RECT 1.55 3.12 1.81 3.38 ;
      RECT 1.55 4.18 1.81 4.44 ;
      RECT 1.6 4.44 1.76 5.78 ;
      RECT 0.615 5.71 0.925 5.78 ;
      RECT 0.615 5.78 0.925 6.01 ;
      RECT 0.925 5.78 1.76 5.94 ;
    LAYER Metal2 ;
      RECT 0.115 0.815 0.405 1.06 ;
      RECT 0.405 0.86 1.54 1.06 ;
      RECT 0.115 1.06 0.405 1.105 ;
      RECT 1.34 1.06 1.54 2.66 ;
      RECT 1.54 2.015 1.705 2.305 ;
      RECT 0.625 2.615 0.915 2.66 ;
      RECT 0.625 2.66 0.915 2.905 ;
      RECT 0.915 2.66 1.54 2.86 ;
  END
END iso_and_x1

END LIBRARY
