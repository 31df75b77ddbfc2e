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
        RECT 0.76 1.6 1.27 1.76 ;
        RECT 0.76 1.76 0.92 3.12 ;
        RECT 0.71 3.12 0.97 3.38 ;
        RECT 0.71 4.18 0.97 4.44 ;
        RECT 0.76 4.44 0.92 6.63 ;
        RECT 3.045 6.56 3.355 6.86 ;
        RECT 0.76 6.63 3.045 6.79 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.76 0.88 7.92 1.365 ;
        RECT 7.685 1.365 7.995 1.675 ;
        RECT 7.76 1.675 7.92 2.16 ;
        RECT 0.205 2.485 0.515 2.795 ;
        RECT 0.28 2.795 0.44 3.12 ;
        RECT 0.23 3.12 0.49 3.38 ;
        RECT 0.23 4.18 0.49 4.285 ;
        RECT 0.205 4.285 0.515 4.595 ;
        RECT 8.25 5.33 8.41 5.345 ;
        RECT 8.245 5.345 8.555 5.655 ;
        RECT 8.25 5.655 8.41 6.32 ;
        RECT 6.78 6.16 6.94 6.56 ;
        RECT 6.94 6.16 8.25 6.32 ;
        RECT 6.705 6.56 7.015 6.86 ;
      LAYER Metal2 ;
        RECT 7.695 1.375 7.985 1.665 ;
        RECT 2.71 1.42 7.695 1.62 ;
        RECT 2.71 1.62 2.91 2.74 ;
        RECT 0.215 2.495 0.505 2.54 ;
        RECT 0.215 2.54 0.505 2.785 ;
        RECT 0.505 2.54 2.71 2.74 ;
        RECT 0.215 4.295 0.505 4.54 ;
        RECT 0.505 4.34 6.76 4.54 ;
        RECT 6.76 4.34 6.96 5.4 ;
        RECT 0.215 4.54 0.505 4.585 ;
        RECT 8.255 5.355 8.545 5.645 ;
        RECT 6.76 5.4 8.255 5.6 ;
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
      RECT 6.1 0.79 6.26 0.865 ;
      RECT 6.025 0.865 6.335 1.175 ;
      RECT 3.1 0.88 3.26 2.43 ;
      RECT 3.93 0.88 4.09 1.885 ;
      RECT 4.76 0.88 4.92 2.43 ;
      RECT 9.42 0.89 9.58 0.94 ;
      RECT 10.25 0.89 10.41 3.12 ;
      RECT 0.855 0.915 1.165 1.225 ;
      RECT 2.1 0.915 2.41 1.225 ;
      RECT 5.27 0.94 5.43 1.885 ;
      RECT 9.42 0.94 10.25 1.1 ;
      RECT 9.42 1.1 9.58 1.15 ;
      RECT 2.175 1.225 2.335 1.53 ;
      RECT 2.1 1.53 2.41 1.83 ;
      RECT 1.84 1.6 2.1 1.83 ;
      RECT 8.93 1.765 9.24 2 ;
      RECT 1.84 1.83 2 3.12 ;
      RECT 9.24 1.84 9.76 2 ;
      RECT 9.76 1.84 9.92 2.43 ;
      RECT 3.855 1.885 4.165 2.195 ;
      RECT 5.195 1.885 5.505 2.195 ;
      RECT 7.27 1.885 7.58 2.195 ;
      RECT 8.93 2 9.24 2.075 ;
      RECT 7.345 2.195 7.505 2.43 ;
      RECT 6.44 2.365 6.75 2.73 ;
      RECT 8.93 2.365 9.24 2.73 ;
      RECT 3.1 2.43 3.75 2.44 ;
      RECT 4.27 2.43 4.92 2.44 ;
      RECT 5.61 2.43 5.92 2.56 ;
      RECT 7.27 2.43 7.58 2.44 ;
      RECT 8.1 2.43 8.41 2.73 ;
      RECT 9.76 2.43 10.07 2.73 ;
      RECT 3.1 2.44 5.61 2.56 ;
      RECT 7.27 2.44 8.1 2.6 ;
      RECT 2.32 2.56 5.61 2.6 ;
      RECT 5.61 2.56 5.92 2.73 ;
      RECT 2.32 2.6 3.44 2.72 ;
      RECT 3.44 2.6 3.75 2.73 ;
      RECT 4.27 2.6 4.58 2.73 ;
      RECT 7.27 2.6 7.58 2.73 ;
      RECT 2.32 2.72 2.48 3.12 ;
      RECT 9.005 2.73 9.165 3.12 ;
      RECT 1.27 2.965 1.58 3.275 ;
      RECT 9.445 2.965 9.755 3.275 ;
      RECT 1.79 3.12 2.05 3.38 ;
      RECT 2.27 3.12 2.53 3.38 ;
      RECT 8.955 3.12 9.215 3.38 ;
      RECT 10.2 3.12 10.46 3.38 ;
      RECT 1.295 3.275 1.555 3.38 ;
      RECT 9.47 3.275 9.73 3.38 ;
      RECT 1.295 4.18 1.555 4.44 ;
      RECT 1.79 4.18 2.05 4.44 ;
      RECT 8.955 4.18 9.215 4.285 ;
      RECT 9.47 4.18 9.73 4.44 ;
      RECT 10.2 4.18 10.46 4.44 ;
      RECT 8.93 4.285 9.24 4.595 ;
      RECT 1.345 4.44 1.505 5.195 ;
      RECT 1.84 4.44 2 5.27 ;
      RECT 9.52 4.44 9.68 5.13 ;
      RECT 10.25 4.44 10.41 6.63 ;
      RECT 3.51 4.97 4.8 5.13 ;
      RECT 4.8 4.97 4.96 5.63 ;
      RECT 7.86 4.97 8.02 5.72 ;
      RECT 8.02 4.97 9.52 5.13 ;
      RECT 3.51 5.13 3.745 5.505 ;
      RECT 1.27 5.195 1.58 5.505 ;
      RECT 3.435 5.195 3.51 5.505 ;
      RECT 6.025 5.195 6.335 5.505 ;
      RECT 2.73 5.23 2.89 5.845 ;
      RECT 1.84 5.27 2.73 5.43 ;
      RECT 4.29 5.33 4.45 6.03 ;
      RECT 5.58 5.37 5.68 5.63 ;
      RECT 5.68 5.37 5.74 5.72 ;
      RECT 5.74 5.42 5.84 5.72 ;
      RECT 3.51 5.505 3.67 6.17 ;
      RECT 5.68 5.72 8.02 5.88 ;
      RECT 2.655 5.845 2.965 6.155 ;
      RECT 5.115 5.955 5.425 6.265 ;
      RECT 4.29 6.03 5.115 6.19 ;
      RECT 2.73 6.155 2.89 6.17 ;
      RECT 4.29 6.19 4.45 6.27 ;
      RECT 3.825 6.555 4.135 6.865 ;
      RECT 7.785 6.555 8.095 6.63 ;
      RECT 7.785 6.63 8.095 6.865 ;
      RECT 8.095 6.63 10.41 6.79 ;
    LAYER Metal2 ;
      RECT 6.035 0.875 6.325 1.12 ;
      RECT 6.325 0.92 9.5 1.12 ;
      RECT 9.5 0.92 9.7 2.975 ;
      RECT 0.865 0.925 1.155 0.97 ;
      RECT 2.11 0.925 2.4 1.215 ;
      RECT 0.865 0.97 2.11 1.17 ;
      RECT 6.035 1.12 6.325 1.165 ;
      RECT 0.865 1.17 1.155 1.215 ;
      RECT 8.94 1.775 9.23 2.065 ;
      RECT 3.865 1.895 4.155 2.185 ;
      RECT 5.205 1.895 5.495 1.94 ;
      RECT 7.28 1.895 7.57 1.94 ;
      RECT 5.205 1.94 8.94 2.14 ;
      RECT 8.94 2.065 9.185 2.14 ;
      RECT 5.205 2.14 5.495 2.185 ;
      RECT 7.28 2.14 7.57 2.185 ;
      RECT 3.91 2.185 4.11 3.22 ;
      RECT 6.45 2.375 6.74 2.42 ;
      RECT 8.94 2.375 9.23 2.665 ;
      RECT 6.45 2.42 8.94 2.62 ;
      RECT 6.45 2.62 6.74 2.665 ;
      RECT 1.28 2.975 1.57 3.02 ;
      RECT 9.455 2.975 9.745 3.265 ;
      RECT 1.28 3.02 1.57 3.265 ;
      RECT 1.57 3.02 3.91 3.22 ;
      RECT 8.94 4.295 9.23 4.585 ;
      RECT 8.985 4.585 9.185 6.21 ;
      RECT 1.28 5.205 1.57 5.25 ;
      RECT 3.445 5.205 3.735 5.495 ;
      RECT 6.035 5.205 6.325 5.495 ;
      RECT 1.28 5.25 3.445 5.45 ;
      RECT 4.58 5.25 6.035 5.45 ;
      RECT 1.28 5.45 1.57 5.495 ;
      RECT 4.58 5.45 4.78 6.61 ;
      RECT 2.665 5.855 2.955 6.1 ;
      RECT 2.955 5.9 3.88 6.1 ;
      RECT 3.88 5.9 4.08 6.565 ;
      RECT 5.125 5.965 5.415 6.01 ;
      RECT 5.125 6.01 5.415 6.255 ;
      RECT 5.415 6.01 8.985 6.21 ;
      RECT 2.665 6.1 2.955 6.145 ;
      RECT 3.835 6.565 4.125 6.855 ;
      RECT 7.795 6.565 8.085 6.855 ;
      RECT 4.58 6.61 7.795 6.81 ;
  END
END lsup_ccm_x1

END LIBRARY
