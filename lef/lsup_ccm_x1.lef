VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsup_ccm_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsup_ccm_x1 0 0 ;
  SIZE 11.52 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDH ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 1.525 1.58 1.835 ;
        RECT 3.025 6.285 3.335 6.595 ;
        RECT 3.335 6.29 3.355 6.59 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.76 0.88 7.92 1.885 ;
        RECT 7.76 1.885 8.1 2.16 ;
        RECT 8.1 1.885 8.41 2.195 ;
        RECT 8.25 5.06 8.41 6 ;
        RECT 8.1 5.075 8.25 5.385 ;
        RECT 6.705 6.285 7.015 6.595 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.66 11.52 6.1 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0 7.34 11.52 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.76 0.22 1.92 1.05 ;
      RECT 6.93 0.22 7.09 1.05 ;
      RECT 8.59 0.22 8.75 1.84 ;
      RECT 3.855 0.445 4.165 0.755 ;
      RECT 3.93 0.755 4.09 2.16 ;
      RECT 2.59 0.79 2.75 2.845 ;
      RECT 6.1 0.79 6.26 3.04 ;
      RECT 3.1 0.88 3.26 2.43 ;
      RECT 4.76 0.88 4.92 2.16 ;
      RECT 9.42 0.89 9.58 0.915 ;
      RECT 10.25 0.89 10.41 1.15 ;
      RECT 0.855 0.915 1.165 1.225 ;
      RECT 2.1 0.915 2.41 1.225 ;
      RECT 5.195 0.915 5.505 1.225 ;
      RECT 9.345 0.915 9.655 0.94 ;
      RECT 9.345 0.94 10.25 1.1 ;
      RECT 9.345 1.1 9.655 1.225 ;
      RECT 2.175 1.225 2.335 1.53 ;
      RECT 2.1 1.53 2.41 1.83 ;
      RECT 4.345 1.96 4.76 2.12 ;
      RECT 8.59 2.08 9.76 2.24 ;
      RECT 9.76 2.08 9.92 2.43 ;
      RECT 4.345 2.12 4.505 2.43 ;
      RECT 8.59 2.24 8.75 2.6 ;
      RECT 7.27 2.365 7.58 2.44 ;
      RECT 3.1 2.43 3.75 2.44 ;
      RECT 4.27 2.43 4.58 2.44 ;
      RECT 5.61 2.43 5.92 2.73 ;
      RECT 6.44 2.43 6.75 2.795 ;
      RECT 8.1 2.43 8.41 2.73 ;
      RECT 8.41 2.43 8.59 2.6 ;
      RECT 8.93 2.43 9.24 2.73 ;
      RECT 9.76 2.43 10.07 2.73 ;
      RECT 3.1 2.44 5.61 2.6 ;
      RECT 7.27 2.44 8.1 2.6 ;
      RECT 3.435 2.6 3.75 2.73 ;
      RECT 4.27 2.6 4.58 2.73 ;
      RECT 7.27 2.6 7.58 2.73 ;
      RECT 3.435 2.73 3.745 2.795 ;
      RECT 9.005 2.73 9.165 3.08 ;
      RECT 6.515 2.795 6.75 2.92 ;
      RECT 2.59 2.845 2.965 3.08 ;
      RECT 6.515 2.92 9.005 3.08 ;
      RECT 5.505 2.965 5.815 3.04 ;
      RECT 5.505 3.04 5.815 3.275 ;
      RECT 5.815 3.04 6.26 3.2 ;
      RECT 2.655 3.08 2.965 3.155 ;
      RECT 3.435 4.195 3.745 4.27 ;
      RECT 2.77 4.27 8.31 4.43 ;
      RECT 3.435 4.43 3.745 4.505 ;
      RECT 7.47 4.43 7.63 5.725 ;
      RECT 3.51 4.72 4.8 4.88 ;
      RECT 4.8 4.72 4.96 5.075 ;
      RECT 3.51 4.88 3.67 5.9 ;
      RECT 2.1 4.925 2.41 5 ;
      RECT 6.09 4.95 6.25 4.96 ;
      RECT 2.73 4.96 2.89 5.605 ;
      RECT 6.015 4.96 6.325 5.27 ;
      RECT 2.1 5 2.73 5.16 ;
      RECT 4.29 5.06 4.45 5.075 ;
      RECT 4.215 5.075 4.525 5.385 ;
      RECT 4.725 5.075 5.035 5.385 ;
      RECT 5.505 5.075 5.815 5.385 ;
      RECT 2.1 5.16 2.41 5.235 ;
      RECT 4.29 5.385 4.45 5.76 ;
      RECT 2.655 5.605 2.965 5.915 ;
      RECT 5.115 5.69 5.425 5.99 ;
      RECT 7.395 5.725 7.705 6.035 ;
      RECT 4.29 5.76 5.115 5.92 ;
      RECT 4.29 5.92 4.45 6 ;
      RECT 3.825 6.285 4.135 6.595 ;
      RECT 7.785 6.285 8.095 6.595 ;
    LAYER Metal2 ;
      RECT 3.865 0.455 4.155 0.745 ;
      RECT 0.38 0.5 3.865 0.7 ;
      RECT 0.38 0.7 0.58 6.86 ;
      RECT 0.865 0.925 1.155 0.97 ;
      RECT 2.11 0.925 2.4 1.215 ;
      RECT 5.205 0.925 5.495 1.17 ;
      RECT 9.355 0.925 9.645 1.215 ;
      RECT 0.865 0.97 2.11 1.17 ;
      RECT 5.495 0.97 7.325 1.17 ;
      RECT 7.325 0.97 7.525 2.375 ;
      RECT 0.865 1.17 1.155 1.215 ;
      RECT 5.205 1.17 5.495 1.215 ;
      RECT 2.155 1.215 2.355 4.935 ;
      RECT 9.4 1.215 9.6 6.34 ;
      RECT 1.28 1.535 1.57 1.825 ;
      RECT 1.325 1.825 1.525 6.34 ;
      RECT 8.11 1.895 8.4 2.185 ;
      RECT 8.155 2.185 8.355 5.085 ;
      RECT 7.28 2.375 7.57 2.665 ;
      RECT 3.445 2.495 3.735 2.785 ;
      RECT 6.45 2.495 6.74 2.785 ;
      RECT 4.27 2.54 6.45 2.74 ;
      RECT 4.27 2.74 4.47 5.085 ;
      RECT 3.49 2.785 3.69 4.205 ;
      RECT 2.665 2.855 2.955 3.145 ;
      RECT 5.515 2.975 5.805 3.265 ;
      RECT 2.71 3.145 2.91 5.13 ;
      RECT 5.56 3.265 5.76 5.085 ;
      RECT 3.445 4.205 3.735 4.495 ;
      RECT 2.11 4.935 2.4 5.225 ;
      RECT 6.025 4.97 6.315 5.26 ;
      RECT 4.225 5.085 4.515 5.375 ;
      RECT 4.735 5.085 5.025 5.375 ;
      RECT 5.515 5.085 5.805 5.375 ;
      RECT 8.11 5.085 8.4 5.375 ;
      RECT 2.71 5.13 4.225 5.33 ;
      RECT 6.76 5.13 8.11 5.33 ;
      RECT 6.07 5.26 6.27 6.86 ;
      RECT 6.76 5.33 6.96 6.295 ;
      RECT 4.78 5.375 4.98 7.06 ;
      RECT 2.665 5.615 2.955 5.86 ;
      RECT 2.955 5.66 3.88 5.86 ;
      RECT 3.88 5.66 4.08 6.295 ;
      RECT 7.3 5.735 7.8 6.025 ;
      RECT 2.665 5.86 2.955 5.905 ;
      RECT 3.035 6.295 3.325 6.585 ;
      RECT 3.835 6.295 4.125 6.585 ;
      RECT 6.715 6.295 7.005 6.585 ;
      RECT 7.795 6.295 8.085 6.34 ;
      RECT 1.325 6.34 3.035 6.54 ;
      RECT 7.795 6.34 8.085 6.585 ;
      RECT 8.085 6.34 9.6 6.54 ;
      RECT 7.84 6.585 8.04 7.06 ;
      RECT 0.38 6.86 4.78 7.06 ;
      RECT 6.07 6.86 7.84 7.06 ;
  END
END lsup_ccm_x1

END LIBRARY
