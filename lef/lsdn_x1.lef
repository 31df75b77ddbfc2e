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
        RECT 4.19 1.225 4.5 1.535 ;
        RECT 1.845 2.035 2.155 2.345 ;
      LAYER Metal2 ;
        RECT 4.2 1.235 4.49 1.525 ;
        RECT 4.245 1.525 4.445 2.29 ;
        RECT 1.855 2.045 2.145 2.09 ;
        RECT 1.855 2.09 2.145 2.335 ;
        RECT 2.145 2.09 4.245 2.29 ;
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
      RECT 4.68 0.79 4.84 1.88 ;
      RECT 0.36 1.55 0.67 1.72 ;
      RECT 0.67 1.62 2.6 1.72 ;
      RECT 0.36 1.72 2.44 1.78 ;
      RECT 2.44 1.72 2.6 2.55 ;
      RECT 2.6 1.72 4.68 1.88 ;
      RECT 0.36 1.78 0.67 1.85 ;
      RECT 2.31 2.55 2.6 2.72 ;
      RECT 2.31 2.72 2.47 3.15 ;
  END
END lsdn_x1

END LIBRARY
