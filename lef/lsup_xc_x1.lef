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
        RECT 0.36 1.55 0.67 1.64 ;
        RECT 1.165 1.565 1.475 1.875 ;
        RECT 0.36 1.64 1.165 1.8 ;
        RECT 0.36 1.8 0.67 1.85 ;
        RECT 3.09 2.825 3.4 3.135 ;
      LAYER Metal2 ;
        RECT 1.175 1.575 1.465 1.82 ;
        RECT 1.465 1.62 3.145 1.82 ;
        RECT 3.145 1.62 3.345 2.835 ;
        RECT 1.175 1.82 1.465 1.865 ;
        RECT 3.1 2.835 3.39 3.125 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.92 0.87 5.08 1.345 ;
        RECT 5.08 1.185 7.6 1.345 ;
        RECT 7.6 1.185 7.76 3.12 ;
        RECT 4.92 1.345 5.08 1.47 ;
        RECT 7.55 3.12 7.81 3.38 ;
        RECT 7.55 4.18 7.81 4.285 ;
        RECT 7.525 4.285 7.835 4.595 ;
        RECT 6.595 5.365 6.905 5.675 ;
        RECT 6.67 5.675 6.83 5.975 ;
      LAYER Metal2 ;
        RECT 7.535 4.295 7.825 4.585 ;
        RECT 7.58 4.585 7.78 5.42 ;
        RECT 6.605 5.375 6.895 5.42 ;
        RECT 6.605 5.42 6.895 5.665 ;
        RECT 6.895 5.42 7.78 5.62 ;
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
      RECT 0.615 0.475 0.925 0.785 ;
      RECT 1.92 0.91 2.08 3.12 ;
      RECT 3.58 0.91 3.74 1.8 ;
      RECT 4.43 1.73 4.74 2.03 ;
      RECT 3.58 1.8 4.43 1.96 ;
      RECT 3.58 1.96 3.74 2.53 ;
      RECT 4.55 2.03 4.71 3.17 ;
      RECT 2.26 2.825 2.57 3.135 ;
      RECT 0.615 2.92 0.925 3.23 ;
      RECT 1.67 3.12 1.93 3.38 ;
      RECT 1.93 3.12 2.08 3.33 ;
      RECT 7.07 3.12 7.33 3.38 ;
      RECT 4.55 3.17 7.07 3.33 ;
      RECT 1.67 4.18 1.93 4.44 ;
      RECT 7.07 4.18 7.33 4.44 ;
      RECT 1.72 4.44 1.88 5.27 ;
      RECT 7.12 4.44 7.28 6.38 ;
      RECT 3.72 5.22 3.88 5.48 ;
      RECT 5.38 5.22 5.54 6.38 ;
      RECT 1.72 5.27 3.64 5.43 ;
      RECT 3.64 5.27 3.72 5.655 ;
      RECT 3.72 5.48 3.875 5.655 ;
      RECT 3.565 5.655 3.875 5.965 ;
      RECT 4.89 5.655 5.2 5.965 ;
      RECT 4.06 5.66 4.37 5.96 ;
      RECT 4.135 5.96 4.295 6.16 ;
      RECT 4.135 6.16 5.38 6.32 ;
      RECT 6.205 6.31 6.515 6.38 ;
      RECT 5.38 6.38 7.28 6.54 ;
      RECT 6.205 6.54 6.515 6.61 ;
    LAYER Metal2 ;
      RECT 0.625 0.485 0.915 0.775 ;
      RECT 0.67 0.775 0.87 2.88 ;
      RECT 2.27 2.835 2.56 2.93 ;
      RECT 0.67 2.88 2.27 2.93 ;
      RECT 0.625 2.93 2.27 3.08 ;
      RECT 2.27 2.93 2.56 3.125 ;
      RECT 0.625 3.08 0.915 3.22 ;
      RECT 3.575 5.665 3.865 5.71 ;
      RECT 4.9 5.665 5.19 5.955 ;
      RECT 3.575 5.71 4.9 5.91 ;
      RECT 3.575 5.91 3.865 5.955 ;
  END
END lsup_xc_x1

END LIBRARY
