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
        RECT 4.92 0.87 5.08 3.17 ;
        RECT 7.07 3.12 7.33 3.38 ;
        RECT 4.92 3.17 7.07 3.33 ;
        RECT 7.07 4.18 7.33 4.44 ;
        RECT 7.12 4.44 7.28 5.44 ;
        RECT 6.67 5.375 6.83 5.44 ;
        RECT 6.67 5.44 6.83 5.975 ;
        RECT 6.83 5.44 7.28 5.6 ;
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
      RECT 3.505 0.475 3.815 0.785 ;
      RECT 0.69 0.5 0.85 0.76 ;
      RECT 0.85 0.55 1.04 0.76 ;
      RECT 0.88 0.76 1.04 2.9 ;
      RECT 3.58 0.785 3.74 1.8 ;
      RECT 1.92 0.91 2.08 1.11 ;
      RECT 1.845 1.11 2.155 1.42 ;
      RECT 1.92 1.42 2.08 2.53 ;
      RECT 4.43 1.73 4.74 2.03 ;
      RECT 3.58 1.8 4.43 1.96 ;
      RECT 3.58 1.96 3.74 2.53 ;
      RECT 8.005 2.365 8.315 2.675 ;
      RECT 8.08 2.675 8.24 3.12 ;
      RECT 2.26 2.83 2.57 2.945 ;
      RECT 0.88 2.9 2.26 2.945 ;
      RECT 7.525 2.92 7.835 3.23 ;
      RECT 0.69 2.945 2.26 3.06 ;
      RECT 2.26 2.945 2.57 3.13 ;
      RECT 0.69 3.06 0.85 3.205 ;
      RECT 0.85 3.06 1.04 3.155 ;
      RECT 8.03 3.12 8.29 3.38 ;
      RECT 7.55 3.23 7.81 3.38 ;
      RECT 7.55 4.18 7.81 4.285 ;
      RECT 8.03 4.18 8.29 4.44 ;
      RECT 7.525 4.285 7.835 4.595 ;
      RECT 8.08 4.44 8.24 6.54 ;
      RECT 3.645 5.14 3.955 5.45 ;
      RECT 5.38 5.22 5.54 6.38 ;
      RECT 3.72 5.45 3.88 5.48 ;
      RECT 4.89 5.655 5.2 5.965 ;
      RECT 4.06 5.66 4.37 5.96 ;
      RECT 4.135 5.96 4.295 6.16 ;
      RECT 4.135 6.16 5.38 6.32 ;
      RECT 6.205 6.31 6.515 6.38 ;
      RECT 5.38 6.38 8.08 6.54 ;
      RECT 6.205 6.54 6.515 6.61 ;
    LAYER Metal2 ;
      RECT 3.515 0.485 3.805 0.73 ;
      RECT 3.805 0.53 8.06 0.73 ;
      RECT 8.06 0.53 8.26 2.375 ;
      RECT 3.515 0.73 3.805 0.775 ;
      RECT 1.855 1.12 2.145 1.365 ;
      RECT 2.145 1.165 4.485 1.365 ;
      RECT 4.485 1.165 4.685 2.975 ;
      RECT 1.855 1.365 2.145 1.41 ;
      RECT 8.015 2.375 8.305 2.665 ;
      RECT 7.535 2.93 7.825 3.22 ;
      RECT 4.485 2.975 7.535 3.175 ;
      RECT 7.535 4.295 7.825 4.585 ;
      RECT 7.58 4.585 7.78 5.91 ;
      RECT 3.655 5.15 3.945 5.44 ;
      RECT 3.7 5.44 3.9 5.71 ;
      RECT 4.9 5.665 5.19 5.71 ;
      RECT 3.7 5.71 7.58 5.91 ;
      RECT 4.9 5.91 5.19 5.955 ;
  END
END lsup_xc_x1

END LIBRARY
