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
        RECT 3.025 6.555 3.335 6.865 ;
        RECT 3.335 6.56 3.355 6.86 ;
      LAYER Metal2 ;
        RECT 1.28 1.535 1.57 1.825 ;
        RECT 1.325 1.825 1.525 6.61 ;
        RECT 3.035 6.565 3.325 6.855 ;
        RECT 1.325 6.61 3.035 6.81 ;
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
        RECT 8.25 5.33 8.41 6.27 ;
        RECT 8.1 5.345 8.25 5.655 ;
        RECT 6.78 6.03 8.25 6.19 ;
        RECT 6.78 6.19 6.94 6.56 ;
        RECT 6.705 6.56 7.015 6.86 ;
      LAYER Metal2 ;
        RECT 8.11 1.895 8.4 2.185 ;
        RECT 8.155 2.185 8.355 5.355 ;
        RECT 8.11 5.355 8.4 5.645 ;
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
        RECT 3.1 0.88 3.26 2.43 ;
        RECT 4.76 0.88 4.92 2.16 ;
        RECT 4.345 1.96 4.76 2.12 ;
        RECT 4.345 2.12 4.505 2.43 ;
        RECT 3.1 2.43 3.75 2.44 ;
        RECT 4.27 2.43 4.58 2.44 ;
        RECT 5.61 2.43 5.92 2.73 ;
        RECT 3.1 2.44 5.61 2.6 ;
        RECT 3.435 2.6 3.75 2.73 ;
        RECT 4.27 2.6 4.58 2.73 ;
        RECT 3.435 2.73 3.745 2.795 ;
        RECT 3.435 4.465 3.745 4.54 ;
        RECT 7.395 4.465 7.705 4.775 ;
        RECT 2.77 4.54 7.395 4.7 ;
        RECT 7.705 4.54 8.31 4.7 ;
        RECT 3.435 4.7 3.745 4.775 ;
        RECT 7.47 4.775 7.63 5.48 ;
      LAYER Metal2 ;
        RECT 3.445 2.495 3.735 2.785 ;
        RECT 3.49 2.785 3.69 4.475 ;
        RECT 3.445 4.475 3.735 4.765 ;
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
      RECT 6.515 0.445 6.675 2.43 ;
      RECT 2.59 0.605 2.75 1.05 ;
      RECT 6.1 0.79 6.26 0.865 ;
      RECT 5.195 0.865 5.505 1.175 ;
      RECT 6.025 0.865 6.335 1.175 ;
      RECT 3.93 0.88 4.09 1.885 ;
      RECT 9.42 0.89 9.58 0.915 ;
      RECT 10.25 0.89 10.41 1.15 ;
      RECT 0.855 0.915 1.165 1.225 ;
      RECT 2.1 0.915 2.41 1.225 ;
      RECT 9.345 0.915 9.655 0.94 ;
      RECT 9.345 0.94 10.25 1.1 ;
      RECT 9.345 1.1 9.655 1.225 ;
      RECT 5.27 1.175 5.43 1.2 ;
      RECT 2.175 1.225 2.335 1.53 ;
      RECT 2.1 1.53 2.41 1.83 ;
      RECT 3.855 1.885 4.165 2.195 ;
      RECT 8.59 2.08 9.76 2.24 ;
      RECT 9.76 2.08 9.92 2.43 ;
      RECT 8.59 2.24 8.75 2.6 ;
      RECT 7.395 2.365 7.705 2.43 ;
      RECT 6.44 2.43 6.75 2.92 ;
      RECT 7.27 2.43 7.705 2.44 ;
      RECT 8.1 2.43 8.41 2.73 ;
      RECT 8.41 2.43 8.59 2.6 ;
      RECT 8.93 2.43 9.24 2.73 ;
      RECT 9.76 2.43 10.07 2.73 ;
      RECT 7.27 2.44 8.1 2.6 ;
      RECT 7.27 2.6 7.705 2.675 ;
      RECT 7.27 2.675 7.58 2.73 ;
      RECT 9.005 2.73 9.165 3.08 ;
      RECT 6.44 2.92 6.75 3.155 ;
      RECT 6.75 2.92 9.005 3.08 ;
      RECT 3.51 4.97 4.8 5.13 ;
      RECT 4.8 4.97 4.96 5.63 ;
      RECT 3.51 5.13 3.745 5.505 ;
      RECT 2.1 5.195 2.41 5.27 ;
      RECT 3.435 5.195 3.51 5.505 ;
      RECT 6.205 5.195 6.515 5.505 ;
      RECT 6.09 5.22 6.205 5.48 ;
      RECT 2.73 5.23 2.89 5.845 ;
      RECT 2.1 5.27 2.73 5.43 ;
      RECT 4.29 5.33 4.45 6.03 ;
      RECT 5.58 5.37 5.68 5.63 ;
      RECT 5.68 5.37 5.74 5.725 ;
      RECT 5.74 5.42 5.84 5.725 ;
      RECT 2.1 5.43 2.41 5.505 ;
      RECT 3.51 5.505 3.67 6.17 ;
      RECT 5.68 5.725 6.035 5.96 ;
      RECT 2.655 5.845 2.965 6.155 ;
      RECT 5.115 5.955 5.425 6.265 ;
      RECT 5.725 5.96 6.035 6.035 ;
      RECT 4.29 6.03 5.115 6.19 ;
      RECT 2.73 6.155 2.89 6.17 ;
      RECT 4.29 6.19 4.45 6.27 ;
      RECT 3.825 6.555 4.135 6.865 ;
      RECT 7.785 6.555 8.095 6.865 ;
    LAYER Metal2 ;
      RECT 5.25 0.425 7.45 0.625 ;
      RECT 7.45 0.425 7.65 2.375 ;
      RECT 5.25 0.625 5.45 0.875 ;
      RECT 5.205 0.875 5.495 1.165 ;
      RECT 6.035 0.875 6.325 1.12 ;
      RECT 6.325 0.92 7.18 1.12 ;
      RECT 0.865 0.925 1.155 0.97 ;
      RECT 2.11 0.925 2.4 1.215 ;
      RECT 9.355 0.925 9.645 1.215 ;
      RECT 0.865 0.97 2.11 1.17 ;
      RECT 6.035 1.12 6.325 1.165 ;
      RECT 6.98 1.12 7.18 3.98 ;
      RECT 0.865 1.17 1.155 1.215 ;
      RECT 2.155 1.215 2.355 5.205 ;
      RECT 9.4 1.215 9.6 6.61 ;
      RECT 3.865 1.895 4.155 1.94 ;
      RECT 3.865 1.94 4.18 2.185 ;
      RECT 3.98 2.185 4.18 5.25 ;
      RECT 7.405 2.375 7.695 2.665 ;
      RECT 6.45 2.855 6.74 3.145 ;
      RECT 5.17 2.9 6.45 3.1 ;
      RECT 5.17 3.1 5.37 5.965 ;
      RECT 5.78 3.98 7.18 4.18 ;
      RECT 5.78 4.18 5.98 5.735 ;
      RECT 2.11 5.205 2.4 5.495 ;
      RECT 3.445 5.205 3.735 5.25 ;
      RECT 6.215 5.205 6.505 5.495 ;
      RECT 3.445 5.25 3.735 5.495 ;
      RECT 3.735 5.25 4.18 5.45 ;
      RECT 6.26 5.495 6.46 6.61 ;
      RECT 5.735 5.735 6.025 6.025 ;
      RECT 2.665 5.855 2.955 6.1 ;
      RECT 2.955 5.9 3.88 6.1 ;
      RECT 3.88 5.9 4.08 6.565 ;
      RECT 5.125 5.965 5.415 6.255 ;
      RECT 2.665 6.1 2.955 6.145 ;
      RECT 3.835 6.565 4.125 6.855 ;
      RECT 7.795 6.565 8.085 6.61 ;
      RECT 6.26 6.61 9.6 6.81 ;
      RECT 7.795 6.81 8.085 6.855 ;
  END
END lsup_ccm_x1

END LIBRARY
