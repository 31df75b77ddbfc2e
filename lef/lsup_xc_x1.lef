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
        RECT 0.36 1.55 0.67 1.875 ;
        RECT 3.09 2.825 3.4 3.135 ;
      LAYER Metal2 ;
        RECT 0.37 1.575 0.66 1.82 ;
        RECT 0.66 1.62 3.145 1.82 ;
        RECT 3.145 1.62 3.345 2.835 ;
        RECT 0.37 1.82 0.66 1.865 ;
        RECT 3.1 2.835 3.39 3.125 ;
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
        RECT 6.595 5.365 6.905 5.675 ;
        RECT 6.67 5.675 6.83 5.975 ;
      LAYER Metal2 ;
        RECT 4.855 1.12 5.145 1.365 ;
        RECT 5.145 1.165 6.85 1.365 ;
        RECT 4.855 1.365 5.145 1.41 ;
        RECT 6.65 1.365 6.85 5.375 ;
        RECT 6.605 5.375 6.895 5.665 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.945 0.34 3.56 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 4.475 4.465 4.785 4.54 ;
        RECT 5.815 4.465 6.125 4.775 ;
        RECT 3.76 4.54 5.815 4.7 ;
        RECT 6.125 4.54 6.42 4.7 ;
        RECT 4.475 4.7 4.785 4.775 ;
        RECT 4.55 4.775 4.71 5.48 ;
        RECT 5.89 4.775 6.05 5.975 ;
      LAYER Metal2 ;
        RECT 4.38 4.475 4.88 4.765 ;
        RECT 5.72 4.475 6.22 4.765 ;
      LAYER Metal3 ;
        RECT 0 4.4 9.6 4.84 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 2.75 0.22 2.91 2.53 ;
        RECT 4.09 0.22 4.25 1.47 ;
        RECT 0 7.34 9.6 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.5 0.85 0.76 ;
      RECT 0.85 0.55 1.04 0.76 ;
      RECT 0.88 0.76 1.04 2.9 ;
      RECT 1.92 0.91 2.08 2.245 ;
      RECT 3.58 0.91 3.74 1.8 ;
      RECT 4.43 1.73 4.74 2.03 ;
      RECT 3.58 1.8 4.43 1.96 ;
      RECT 3.58 1.96 3.74 2.245 ;
      RECT 1.845 2.245 2.155 2.555 ;
      RECT 3.565 2.245 3.875 2.555 ;
      RECT 2.26 2.83 2.57 2.945 ;
      RECT 0.88 2.9 2.26 2.945 ;
      RECT 0.69 2.945 2.26 3.06 ;
      RECT 2.26 2.945 2.57 3.13 ;
      RECT 0.69 3.06 0.85 3.205 ;
      RECT 0.85 3.06 1.04 3.155 ;
      RECT 3.09 4.645 3.4 4.955 ;
      RECT 3.165 4.955 3.325 5.73 ;
      RECT 3.565 5.195 3.875 5.505 ;
      RECT 4.89 5.195 5.2 5.96 ;
      RECT 3.875 5.22 3.88 5.48 ;
      RECT 5.38 5.22 5.54 6.16 ;
      RECT 4.06 5.66 4.37 5.96 ;
      RECT 3.165 5.73 4.06 5.89 ;
      RECT 4.135 5.96 4.295 6.16 ;
      RECT 4.135 6.16 6.205 6.32 ;
      RECT 6.205 6.16 6.44 6.31 ;
      RECT 6.205 6.31 6.515 6.61 ;
    LAYER Metal2 ;
      RECT 1.855 2.255 2.145 2.545 ;
      RECT 3.575 2.255 3.865 2.545 ;
      RECT 1.9 2.545 2.1 5.25 ;
      RECT 3.62 2.545 3.82 4.7 ;
      RECT 3.1 4.655 3.39 4.7 ;
      RECT 3.1 4.7 3.39 4.945 ;
      RECT 3.39 4.7 3.82 4.9 ;
      RECT 3.575 5.205 3.865 5.25 ;
      RECT 4.9 5.205 5.19 5.495 ;
      RECT 1.9 5.25 4.9 5.45 ;
      RECT 3.575 5.45 3.865 5.495 ;
  END
END lsup_xc_x1

END LIBRARY
