VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsup_xc_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsup_xc_x1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDH ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 1.595 0.67 1.905 ;
        RECT 3.09 2.825 3.4 3.135 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.92 0.87 5.08 1.11 ;
        RECT 4.845 1.11 5.155 1.42 ;
        RECT 4.92 1.42 5.08 1.47 ;
        RECT 6.67 5.105 6.83 5.125 ;
        RECT 6.595 5.125 6.905 5.435 ;
        RECT 6.67 5.435 6.83 5.705 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.82 9.6 5.26 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 0.76 ;
      RECT 2.75 0.22 2.91 2.53 ;
      RECT 4.09 0.22 4.25 1.47 ;
      RECT 0.69 0.5 0.85 0.76 ;
      RECT 0.85 0.55 1.04 0.76 ;
      RECT 0.88 0.76 1.04 2.9 ;
      RECT 1.92 0.91 2.08 2.245 ;
      RECT 3.58 0.91 3.74 1.8 ;
      RECT 5.125 1.725 5.435 2.035 ;
      RECT 4.43 1.73 4.74 1.8 ;
      RECT 3.58 1.8 5.125 1.96 ;
      RECT 3.58 1.96 3.74 2.53 ;
      RECT 4.43 1.96 4.74 2.03 ;
      RECT 1.845 2.245 2.155 2.555 ;
      RECT 2.26 2.83 2.57 2.945 ;
      RECT 0.88 2.9 2.26 2.945 ;
      RECT 0.18 2.945 0.34 3.56 ;
      RECT 0.69 2.945 2.26 3.06 ;
      RECT 2.26 2.945 2.57 3.13 ;
      RECT 0.69 3.06 0.85 3.205 ;
      RECT 0.85 3.06 1.04 3.155 ;
      RECT 3.76 4.27 6.42 4.43 ;
      RECT 4.55 4.43 4.71 4.885 ;
      RECT 5.89 4.43 6.05 4.885 ;
      RECT 3.645 4.885 3.955 5.195 ;
      RECT 4.475 4.885 4.785 5.195 ;
      RECT 5.125 4.885 5.435 5.195 ;
      RECT 5.815 4.885 6.125 5.195 ;
      RECT 5.435 4.95 5.54 5.195 ;
      RECT 3.72 5.195 3.88 5.21 ;
      RECT 4.55 5.195 4.71 5.21 ;
      RECT 5.38 5.195 5.54 6.04 ;
      RECT 5.89 5.195 6.05 5.705 ;
      RECT 4.89 5.385 5.2 5.695 ;
      RECT 4.06 5.39 4.37 5.69 ;
      RECT 4.135 5.69 4.295 5.92 ;
      RECT 4.135 5.92 5.38 6.08 ;
      RECT 5.38 6.04 6.205 6.2 ;
      RECT 6.205 6.04 6.515 6.34 ;
    LAYER Metal2 ;
      RECT 4.855 1.12 5.145 1.365 ;
      RECT 5.145 1.165 6.85 1.365 ;
      RECT 4.855 1.365 5.145 1.41 ;
      RECT 6.65 1.365 6.85 5.135 ;
      RECT 0.37 1.605 0.66 1.85 ;
      RECT 0.66 1.65 3.145 1.85 ;
      RECT 3.145 1.65 3.345 2.835 ;
      RECT 5.135 1.735 5.425 2.025 ;
      RECT 0.37 1.85 0.66 1.895 ;
      RECT 5.18 2.025 5.38 4.895 ;
      RECT 1.855 2.255 2.145 2.545 ;
      RECT 1.9 2.545 2.1 4.94 ;
      RECT 3.1 2.835 3.39 3.125 ;
      RECT 3.655 4.895 3.945 5.185 ;
      RECT 4.38 4.895 4.88 5.185 ;
      RECT 5.135 4.895 5.425 5.185 ;
      RECT 5.72 4.895 6.22 5.185 ;
      RECT 1.9 4.94 3.655 5.14 ;
      RECT 6.605 5.135 6.895 5.425 ;
      RECT 3.7 5.185 3.9 5.44 ;
      RECT 4.9 5.395 5.19 5.685 ;
      RECT 3.7 5.44 4.9 5.64 ;
  END
END lsup_xc_x1

END LIBRARY
