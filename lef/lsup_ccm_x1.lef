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
        RECT 1.27 1.53 1.58 1.83 ;
        RECT 1.345 1.83 1.505 3.12 ;
        RECT 1.295 3.12 1.555 3.38 ;
        RECT 1.295 4.18 1.555 4.44 ;
        RECT 1.345 4.44 1.505 6.63 ;
        RECT 3.045 6.56 3.355 6.86 ;
        RECT 1.345 6.63 3.045 6.79 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.76 0.88 7.92 3.17 ;
        RECT 8.63 3.12 8.89 3.38 ;
        RECT 7.76 3.17 8.63 3.33 ;
        RECT 8.63 4.18 8.89 4.44 ;
        RECT 8.68 4.44 8.84 5.58 ;
        RECT 8.25 5.33 8.41 5.42 ;
        RECT 8.25 5.42 8.68 5.58 ;
        RECT 8.25 5.58 8.41 6.27 ;
        RECT 6.78 6.03 8.25 6.19 ;
        RECT 6.78 6.19 6.94 6.56 ;
        RECT 6.705 6.56 7.015 6.86 ;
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
      LAYER Metal1 ;
        RECT 2.27 4.18 2.53 4.39 ;
        RECT 2.53 4.23 2.77 4.39 ;
        RECT 2.77 4.23 2.96 4.54 ;
        RECT 2.27 4.39 2.53 4.44 ;
        RECT 7.395 4.465 7.705 4.775 ;
        RECT 2.77 4.54 7.395 4.7 ;
        RECT 7.705 4.54 8.31 4.7 ;
        RECT 7.47 4.775 7.63 5.48 ;
      LAYER Metal2 ;
        RECT 7.3 4.475 7.8 4.765 ;
      LAYER Metal3 ;
        RECT 0 4.4 11.52 4.84 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 1.76 0.22 1.92 1.05 ;
        RECT 6.93 0.22 7.09 1.05 ;
        RECT 8.59 0.22 8.75 1.84 ;
        RECT 0 7.34 11.52 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.59 0.445 6.515 0.605 ;
      RECT 6.515 0.445 6.675 2.365 ;
      RECT 2.59 0.605 2.75 1.05 ;
      RECT 6.1 0.79 6.26 1.525 ;
      RECT 3.855 0.865 4.165 1.175 ;
      RECT 3.1 0.88 3.26 2.43 ;
      RECT 4.76 0.88 4.92 2.43 ;
      RECT 9.42 0.89 9.58 0.94 ;
      RECT 10.25 0.89 10.41 3.12 ;
      RECT 0.855 0.915 1.165 1.225 ;
      RECT 2.1 0.915 2.41 1.225 ;
      RECT 5.27 0.94 5.43 1.045 ;
      RECT 9.42 0.94 10.25 1.1 ;
      RECT 5.195 1.045 5.505 1.355 ;
      RECT 7.27 1.045 7.58 1.355 ;
      RECT 9.42 1.1 9.58 1.15 ;
      RECT 3.93 1.175 4.09 2.16 ;
      RECT 2.175 1.225 2.335 1.53 ;
      RECT 7.345 1.355 7.505 1.885 ;
      RECT 6.025 1.525 6.335 1.835 ;
      RECT 2.1 1.53 2.41 1.83 ;
      RECT 1.84 1.6 2.1 1.83 ;
      RECT 1.84 1.83 2 3.12 ;
      RECT 7.27 1.885 7.58 2.195 ;
      RECT 8.1 1.885 8.41 2.195 ;
      RECT 9.685 1.885 9.995 2.195 ;
      RECT 7.345 2.195 7.505 2.43 ;
      RECT 8.175 2.195 8.335 2.43 ;
      RECT 9.76 2.195 9.92 2.43 ;
      RECT 6.44 2.365 6.75 2.73 ;
      RECT 8.93 2.365 9.24 2.56 ;
      RECT 0.205 2.425 0.515 2.735 ;
      RECT 3.1 2.43 3.75 2.44 ;
      RECT 4.27 2.43 4.92 2.44 ;
      RECT 5.61 2.43 5.92 2.56 ;
      RECT 7.27 2.43 7.58 2.73 ;
      RECT 8.1 2.43 8.41 2.73 ;
      RECT 9.76 2.43 10.07 2.73 ;
      RECT 3.1 2.44 5.61 2.56 ;
      RECT 2.32 2.56 5.61 2.6 ;
      RECT 5.61 2.56 5.92 2.73 ;
      RECT 8.93 2.56 9.32 2.73 ;
      RECT 2.32 2.6 3.44 2.72 ;
      RECT 3.44 2.6 3.75 2.73 ;
      RECT 4.27 2.6 4.58 2.73 ;
      RECT 2.32 2.72 2.48 3.12 ;
      RECT 9.16 2.73 9.32 3.12 ;
      RECT 0.28 2.735 0.44 3.12 ;
      RECT 0.685 2.965 0.995 3.275 ;
      RECT 0.23 3.12 0.49 3.38 ;
      RECT 1.79 3.12 2.05 3.38 ;
      RECT 2.27 3.12 2.53 3.38 ;
      RECT 9.11 3.12 9.37 3.38 ;
      RECT 10.2 3.12 10.46 3.38 ;
      RECT 0.71 3.275 0.97 3.38 ;
      RECT 0.23 4.18 0.49 4.44 ;
      RECT 0.71 4.18 0.97 4.285 ;
      RECT 1.79 4.18 2.05 4.44 ;
      RECT 9.11 4.18 9.37 4.285 ;
      RECT 10.2 4.18 10.46 4.44 ;
      RECT 0.685 4.285 0.995 4.595 ;
      RECT 9.085 4.285 9.395 4.595 ;
      RECT 0.28 4.44 0.44 5.195 ;
      RECT 1.84 4.44 2 5.27 ;
      RECT 10.25 4.44 10.41 6.63 ;
      RECT 0.205 5.195 0.515 5.505 ;
      RECT 3.435 5.195 3.745 5.505 ;
      RECT 4.725 5.195 5.035 5.505 ;
      RECT 6.09 5.22 6.25 6.555 ;
      RECT 2.73 5.23 2.89 5.845 ;
      RECT 1.84 5.27 2.73 5.43 ;
      RECT 4.29 5.33 4.45 6.03 ;
      RECT 5.505 5.345 5.815 5.655 ;
      RECT 3.51 5.505 3.67 6.17 ;
      RECT 4.8 5.505 4.96 5.63 ;
      RECT 2.655 5.845 2.965 6.155 ;
      RECT 5.115 5.955 5.425 6.265 ;
      RECT 4.29 6.03 5.115 6.19 ;
      RECT 2.73 6.155 2.89 6.17 ;
      RECT 4.29 6.19 4.45 6.27 ;
      RECT 3.825 6.555 4.135 6.865 ;
      RECT 6.015 6.555 6.325 6.865 ;
      RECT 7.785 6.555 8.095 6.63 ;
      RECT 7.785 6.63 8.095 6.865 ;
      RECT 8.095 6.63 10.41 6.79 ;
    LAYER Metal2 ;
      RECT 0.26 0.5 3.865 0.7 ;
      RECT 3.865 0.5 4.11 0.875 ;
      RECT 0.26 0.7 0.46 2.435 ;
      RECT 3.865 0.875 4.155 1.165 ;
      RECT 0.865 0.925 1.155 0.97 ;
      RECT 2.11 0.925 2.4 1.215 ;
      RECT 0.865 0.97 2.11 1.17 ;
      RECT 5.205 1.055 5.495 1.1 ;
      RECT 7.28 1.055 7.57 1.345 ;
      RECT 5.205 1.1 7.28 1.3 ;
      RECT 0.865 1.17 1.155 1.215 ;
      RECT 5.205 1.3 5.495 1.345 ;
      RECT 6.035 1.535 6.325 1.825 ;
      RECT 0.74 1.58 6.035 1.78 ;
      RECT 0.74 1.78 0.94 2.975 ;
      RECT 7.28 1.895 7.57 1.94 ;
      RECT 8.11 1.895 8.4 1.94 ;
      RECT 9.695 1.895 9.985 2.185 ;
      RECT 7.28 1.94 9.695 2.14 ;
      RECT 7.28 2.14 7.57 2.185 ;
      RECT 8.11 2.14 8.4 2.185 ;
      RECT 6.45 2.375 6.74 2.42 ;
      RECT 8.94 2.375 9.23 2.665 ;
      RECT 6.45 2.42 8.94 2.62 ;
      RECT 0.215 2.435 0.505 2.725 ;
      RECT 6.45 2.62 6.74 2.665 ;
      RECT 0.695 2.975 0.985 3.265 ;
      RECT 0.695 4.295 0.985 4.54 ;
      RECT 9.095 4.295 9.385 4.585 ;
      RECT 0.985 4.34 5.56 4.54 ;
      RECT 5.56 4.34 5.76 5.355 ;
      RECT 0.695 4.54 0.985 4.585 ;
      RECT 9.14 4.585 9.34 6.21 ;
      RECT 0.215 5.205 0.505 5.25 ;
      RECT 3.445 5.205 3.735 5.25 ;
      RECT 4.735 5.205 5.025 5.495 ;
      RECT 0.215 5.25 4.735 5.45 ;
      RECT 5.515 5.355 5.805 5.645 ;
      RECT 0.215 5.45 0.505 5.495 ;
      RECT 3.445 5.45 3.735 5.495 ;
      RECT 2.665 5.855 2.955 6.1 ;
      RECT 2.955 5.9 3.88 6.1 ;
      RECT 3.88 5.9 4.08 6.565 ;
      RECT 5.125 5.965 5.415 6.01 ;
      RECT 5.125 6.01 5.415 6.255 ;
      RECT 5.415 6.01 9.14 6.21 ;
      RECT 2.665 6.1 2.955 6.145 ;
      RECT 3.835 6.565 4.125 6.855 ;
      RECT 6.025 6.565 6.315 6.61 ;
      RECT 7.795 6.565 8.085 6.855 ;
      RECT 6.025 6.61 7.795 6.81 ;
      RECT 6.025 6.81 6.315 6.855 ;
  END
END lsup_ccm_x1

END LIBRARY
