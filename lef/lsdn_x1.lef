VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsdn_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsdn_x1 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDH ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 1.23 4.5 1.53 ;
        RECT 4.265 1.53 4.425 2.27 ;
        RECT 1.845 2.04 2.155 2.11 ;
        RECT 1.845 2.11 2.155 2.34 ;
        RECT 2.155 2.11 4.265 2.27 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.475 0.925 0.785 ;
        RECT 0.615 2.995 0.925 3.305 ;
      LAYER Metal2 ;
        RECT 0.625 0.485 0.915 0.775 ;
        RECT 0.67 0.775 0.87 3.005 ;
        RECT 0.625 3.005 0.915 3.295 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 2.55 1.69 3.56 ;
        RECT 0.18 3.02 0.34 3.56 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 3.85 0.22 4.01 1.05 ;
        RECT 0 7.34 6.24 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.68 0.79 4.84 1.765 ;
      RECT 2.235 1.545 2.545 1.855 ;
      RECT 0.36 1.55 0.67 1.62 ;
      RECT 0.36 1.62 2.235 1.78 ;
      RECT 4.605 1.765 4.915 2.075 ;
      RECT 0.36 1.78 0.67 1.85 ;
      RECT 2.31 2.55 2.47 2.605 ;
      RECT 2.235 2.605 2.545 2.915 ;
      RECT 2.31 2.915 2.47 3.15 ;
    LAYER Metal2 ;
      RECT 2.245 1.555 2.535 1.82 ;
      RECT 4.615 1.775 4.905 1.845 ;
      RECT 2.245 1.82 4.615 1.845 ;
      RECT 2.29 1.845 4.615 2.02 ;
      RECT 4.615 1.845 4.905 2.065 ;
      RECT 2.29 2.02 2.49 2.615 ;
      RECT 2.245 2.615 2.535 2.905 ;
  END
END lsdn_x1

END LIBRARY
