# Written by python3 layout/lef.py from build/gds/gc2t_85c_array8.gds; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gc2t_85c_array8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gc2t_85c_array8 0 0 ;
  SIZE 10.62 BY 21.08 ;
  SYMMETRY X Y ;
  PIN WWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 2.375 0.455 2.805 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 2.375 10.375 2.805 ;
    END
  END WWL0
  PIN WWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 3.155 0.455 3.585 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 3.155 10.375 3.585 ;
    END
  END WWL1
  PIN WWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 7.415 0.455 7.845 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 7.415 10.375 7.845 ;
    END
  END WWL2
  PIN WWL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 8.195 0.455 8.625 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 8.195 10.375 8.625 ;
    END
  END WWL3
  PIN WWL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 12.455 0.455 12.885 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 12.455 10.375 12.885 ;
    END
  END WWL4
  PIN WWL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 13.235 0.455 13.665 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 13.235 10.375 13.665 ;
    END
  END WWL5
  PIN WWL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 17.495 0.455 17.925 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 17.495 10.375 17.925 ;
    END
  END WWL6
  PIN WWL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 18.275 0.455 18.705 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 10.165 18.275 10.375 18.705 ;
    END
  END WWL7
  PIN RWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.06 10.27 1.22 ;
    END
  END RWL0
  PIN RWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 4.74 10.27 4.9 ;
    END
  END RWL1
  PIN RWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 6.1 10.27 6.26 ;
    END
  END RWL2
  PIN RWL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 9.78 10.27 9.94 ;
    END
  END RWL3
  PIN RWL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 11.14 10.27 11.3 ;
    END
  END RWL4
  PIN RWL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 14.82 10.27 14.98 ;
    END
  END RWL5
  PIN RWL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 16.18 10.27 16.34 ;
    END
  END RWL6
  PIN RWL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 19.86 10.27 20.02 ;
    END
  END RWL7
  PIN WBL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.67 0.46 0.87 20.62 ;
    END
  END WBL0
  PIN WBL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.31 0.46 2.51 20.62 ;
    END
  END WBL1
  PIN WBL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.15 0.46 3.35 20.62 ;
    END
  END WBL2
  PIN WBL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 4.79 0.46 4.99 20.62 ;
    END
  END WBL3
  PIN WBL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 5.63 0.46 5.83 20.62 ;
    END
  END WBL4
  PIN WBL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 7.27 0.46 7.47 20.62 ;
    END
  END WBL5
  PIN WBL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 8.11 0.46 8.31 20.62 ;
    END
  END WBL6
  PIN WBL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 9.75 0.46 9.95 20.62 ;
    END
  END WBL7
  PIN RBL0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 1.08 0.095 1.28 20.985 ;
    END
  END RBL0
  PIN RBL1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 1.9 0.095 2.1 20.985 ;
    END
  END RBL1
  PIN RBL2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 3.56 0.095 3.76 20.985 ;
    END
  END RBL2
  PIN RBL3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.38 0.095 4.58 20.985 ;
    END
  END RBL3
  PIN RBL4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 6.04 0.095 6.24 20.985 ;
    END
  END RBL4
  PIN RBL5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 6.86 0.095 7.06 20.985 ;
    END
  END RBL5
  PIN RBL6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 8.52 0.095 8.72 20.985 ;
    END
  END RBL6
  PIN RBL7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 9.34 0.095 9.54 20.985 ;
    END
  END RBL7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.25 0.46 0.45 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 1.49 0.46 1.69 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 2.73 0.46 2.93 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 3.97 0.46 4.17 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 5.21 0.46 5.41 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 6.45 0.46 6.65 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 7.69 0.46 7.89 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 8.93 0.46 9.13 20.62 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 10.17 0.46 10.37 20.62 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.355 1.325 0.565 ;
      RECT 1.855 0.355 2.49 0.565 ;
      RECT 3.17 0.355 3.805 0.565 ;
      RECT 4.335 0.355 4.97 0.565 ;
      RECT 5.65 0.355 6.285 0.565 ;
      RECT 6.815 0.355 7.45 0.565 ;
      RECT 8.13 0.355 8.765 0.565 ;
      RECT 9.295 0.355 9.93 0.565 ;
      RECT 0.62 0.38 0.69 0.54 ;
      RECT 2.49 0.38 2.56 0.54 ;
      RECT 3.1 0.38 3.17 0.54 ;
      RECT 4.97 0.38 5.04 0.54 ;
      RECT 5.58 0.38 5.65 0.54 ;
      RECT 7.45 0.38 7.52 0.54 ;
      RECT 8.06 0.38 8.13 0.54 ;
      RECT 9.93 0.38 10 0.54 ;
      RECT 0.69 1.47 1.27 1.68 ;
      RECT 1.91 1.47 2.49 1.68 ;
      RECT 3.17 1.47 3.75 1.68 ;
      RECT 4.39 1.47 4.97 1.68 ;
      RECT 5.65 1.47 6.23 1.68 ;
      RECT 6.87 1.47 7.45 1.68 ;
      RECT 8.13 1.47 8.71 1.68 ;
      RECT 9.35 1.47 9.93 1.68 ;
      RECT 0.69 1.68 0.85 2.35 ;
      RECT 2.33 1.68 2.49 2.12 ;
      RECT 3.17 1.68 3.33 2.35 ;
      RECT 4.81 1.68 4.97 2.12 ;
      RECT 5.65 1.68 5.81 2.35 ;
      RECT 7.29 1.68 7.45 2.12 ;
      RECT 8.13 1.68 8.29 2.35 ;
      RECT 9.77 1.68 9.93 2.12 ;
      RECT 1.485 1.955 1.695 2.385 ;
      RECT 3.965 1.955 4.175 2.385 ;
      RECT 6.445 1.955 6.655 2.385 ;
      RECT 8.925 1.955 9.135 2.385 ;
      RECT 0.62 2.12 0.69 2.28 ;
      RECT 0.85 2.12 0.92 2.28 ;
      RECT 2.26 2.12 2.56 2.28 ;
      RECT 3.1 2.12 3.17 2.28 ;
      RECT 3.33 2.12 3.4 2.28 ;
      RECT 4.74 2.12 5.04 2.28 ;
      RECT 5.58 2.12 5.65 2.28 ;
      RECT 5.81 2.12 5.88 2.28 ;
      RECT 7.22 2.12 7.52 2.28 ;
      RECT 8.06 2.12 8.13 2.28 ;
      RECT 8.29 2.12 8.36 2.28 ;
      RECT 9.7 2.12 10 2.28 ;
      RECT 2.33 2.28 2.49 2.35 ;
      RECT 4.81 2.28 4.97 2.35 ;
      RECT 7.29 2.28 7.45 2.35 ;
      RECT 9.77 2.28 9.93 2.35 ;
      RECT 2.725 2.375 2.935 2.805 ;
      RECT 5.205 2.375 5.415 2.805 ;
      RECT 7.685 2.375 7.895 2.805 ;
      RECT 0.665 2.765 0.875 2.9 ;
      RECT 2.305 2.765 2.515 2.9 ;
      RECT 3.145 2.765 3.355 2.9 ;
      RECT 4.785 2.765 4.995 2.9 ;
      RECT 5.625 2.765 5.835 2.9 ;
      RECT 7.265 2.765 7.475 2.9 ;
      RECT 8.105 2.765 8.315 2.9 ;
      RECT 9.745 2.765 9.955 2.9 ;
      RECT 0.62 2.9 0.92 3.06 ;
      RECT 2.26 2.9 2.56 3.06 ;
      RECT 3.1 2.9 3.4 3.06 ;
      RECT 4.74 2.9 5.04 3.06 ;
      RECT 5.58 2.9 5.88 3.06 ;
      RECT 7.22 2.9 7.52 3.06 ;
      RECT 8.06 2.9 8.36 3.06 ;
      RECT 9.7 2.9 10 3.06 ;
      RECT 0.665 3.06 0.875 3.195 ;
      RECT 2.305 3.06 2.515 3.195 ;
      RECT 3.145 3.06 3.355 3.195 ;
      RECT 4.785 3.06 4.995 3.195 ;
      RECT 5.625 3.06 5.835 3.195 ;
      RECT 7.265 3.06 7.475 3.195 ;
      RECT 8.105 3.06 8.315 3.195 ;
      RECT 9.745 3.06 9.955 3.195 ;
      RECT 2.725 3.155 2.935 3.585 ;
      RECT 5.205 3.155 5.415 3.585 ;
      RECT 7.685 3.155 7.895 3.585 ;
      RECT 1.485 3.575 1.695 4.005 ;
      RECT 3.965 3.575 4.175 4.005 ;
      RECT 6.445 3.575 6.655 4.005 ;
      RECT 8.925 3.575 9.135 4.005 ;
      RECT 0.69 3.61 0.85 3.68 ;
      RECT 2.33 3.61 2.49 3.68 ;
      RECT 3.17 3.61 3.33 3.68 ;
      RECT 4.81 3.61 4.97 3.68 ;
      RECT 5.65 3.61 5.81 3.68 ;
      RECT 7.29 3.61 7.45 3.68 ;
      RECT 8.13 3.61 8.29 3.68 ;
      RECT 9.77 3.61 9.93 3.68 ;
      RECT 0.62 3.68 0.92 3.84 ;
      RECT 2.26 3.68 2.56 3.84 ;
      RECT 3.1 3.68 3.4 3.84 ;
      RECT 4.74 3.68 5.04 3.84 ;
      RECT 5.58 3.68 5.88 3.84 ;
      RECT 7.22 3.68 7.52 3.84 ;
      RECT 8.06 3.68 8.36 3.84 ;
      RECT 9.7 3.68 10 3.84 ;
      RECT 0.69 3.84 0.85 4.28 ;
      RECT 2.33 3.84 2.49 4.49 ;
      RECT 3.17 3.84 3.33 4.28 ;
      RECT 4.81 3.84 4.97 4.49 ;
      RECT 5.65 3.84 5.81 4.28 ;
      RECT 7.29 3.84 7.45 4.49 ;
      RECT 8.13 3.84 8.29 4.28 ;
      RECT 9.77 3.84 9.93 4.49 ;
      RECT 0.69 4.28 1.27 4.49 ;
      RECT 1.91 4.28 2.33 4.49 ;
      RECT 3.17 4.28 3.75 4.49 ;
      RECT 4.39 4.28 4.81 4.49 ;
      RECT 5.65 4.28 6.23 4.49 ;
      RECT 6.87 4.28 7.29 4.49 ;
      RECT 8.13 4.28 8.71 4.49 ;
      RECT 9.35 4.28 9.77 4.49 ;
      RECT 0.69 5.395 1.325 5.605 ;
      RECT 1.855 5.395 2.49 5.605 ;
      RECT 3.17 5.395 3.805 5.605 ;
      RECT 4.335 5.395 4.97 5.605 ;
      RECT 5.65 5.395 6.285 5.605 ;
      RECT 6.815 5.395 7.45 5.605 ;
      RECT 8.13 5.395 8.765 5.605 ;
      RECT 9.295 5.395 9.93 5.605 ;
      RECT 0.62 5.42 0.69 5.58 ;
      RECT 2.49 5.42 2.56 5.58 ;
      RECT 3.1 5.42 3.17 5.58 ;
      RECT 4.97 5.42 5.04 5.58 ;
      RECT 5.58 5.42 5.65 5.58 ;
      RECT 7.45 5.42 7.52 5.58 ;
      RECT 8.06 5.42 8.13 5.58 ;
      RECT 9.93 5.42 10 5.58 ;
      RECT 0.69 6.51 1.27 6.72 ;
      RECT 1.91 6.51 2.49 6.72 ;
      RECT 3.17 6.51 3.75 6.72 ;
      RECT 4.39 6.51 4.97 6.72 ;
      RECT 5.65 6.51 6.23 6.72 ;
      RECT 6.87 6.51 7.45 6.72 ;
      RECT 8.13 6.51 8.71 6.72 ;
      RECT 9.35 6.51 9.93 6.72 ;
      RECT 0.69 6.72 0.85 7.39 ;
      RECT 2.33 6.72 2.49 7.16 ;
      RECT 3.17 6.72 3.33 7.39 ;
      RECT 4.81 6.72 4.97 7.16 ;
      RECT 5.65 6.72 5.81 7.39 ;
      RECT 7.29 6.72 7.45 7.16 ;
      RECT 8.13 6.72 8.29 7.39 ;
      RECT 9.77 6.72 9.93 7.16 ;
      RECT 1.485 6.995 1.695 7.425 ;
      RECT 3.965 6.995 4.175 7.425 ;
      RECT 6.445 6.995 6.655 7.425 ;
      RECT 8.925 6.995 9.135 7.425 ;
      RECT 0.62 7.16 0.69 7.32 ;
      RECT 0.85 7.16 0.92 7.32 ;
      RECT 2.26 7.16 2.56 7.32 ;
      RECT 3.1 7.16 3.17 7.32 ;
      RECT 3.33 7.16 3.4 7.32 ;
      RECT 4.74 7.16 5.04 7.32 ;
      RECT 5.58 7.16 5.65 7.32 ;
      RECT 5.81 7.16 5.88 7.32 ;
      RECT 7.22 7.16 7.52 7.32 ;
      RECT 8.06 7.16 8.13 7.32 ;
      RECT 8.29 7.16 8.36 7.32 ;
      RECT 9.7 7.16 10 7.32 ;
      RECT 2.33 7.32 2.49 7.39 ;
      RECT 4.81 7.32 4.97 7.39 ;
      RECT 7.29 7.32 7.45 7.39 ;
      RECT 9.77 7.32 9.93 7.39 ;
      RECT 2.725 7.415 2.935 7.845 ;
      RECT 5.205 7.415 5.415 7.845 ;
      RECT 7.685 7.415 7.895 7.845 ;
      RECT 0.665 7.805 0.875 7.94 ;
      RECT 2.305 7.805 2.515 7.94 ;
      RECT 3.145 7.805 3.355 7.94 ;
      RECT 4.785 7.805 4.995 7.94 ;
      RECT 5.625 7.805 5.835 7.94 ;
      RECT 7.265 7.805 7.475 7.94 ;
      RECT 8.105 7.805 8.315 7.94 ;
      RECT 9.745 7.805 9.955 7.94 ;
      RECT 0.62 7.94 0.92 8.1 ;
      RECT 2.26 7.94 2.56 8.1 ;
      RECT 3.1 7.94 3.4 8.1 ;
      RECT 4.74 7.94 5.04 8.1 ;
      RECT 5.58 7.94 5.88 8.1 ;
      RECT 7.22 7.94 7.52 8.1 ;
      RECT 8.06 7.94 8.36 8.1 ;
      RECT 9.7 7.94 10 8.1 ;
      RECT 0.665 8.1 0.875 8.235 ;
      RECT 2.305 8.1 2.515 8.235 ;
      RECT 3.145 8.1 3.355 8.235 ;
      RECT 4.785 8.1 4.995 8.235 ;
      RECT 5.625 8.1 5.835 8.235 ;
      RECT 7.265 8.1 7.475 8.235 ;
      RECT 8.105 8.1 8.315 8.235 ;
      RECT 9.745 8.1 9.955 8.235 ;
      RECT 2.725 8.195 2.935 8.625 ;
      RECT 5.205 8.195 5.415 8.625 ;
      RECT 7.685 8.195 7.895 8.625 ;
      RECT 1.485 8.615 1.695 9.045 ;
      RECT 3.965 8.615 4.175 9.045 ;
      RECT 6.445 8.615 6.655 9.045 ;
      RECT 8.925 8.615 9.135 9.045 ;
      RECT 0.69 8.65 0.85 8.72 ;
      RECT 2.33 8.65 2.49 8.72 ;
      RECT 3.17 8.65 3.33 8.72 ;
      RECT 4.81 8.65 4.97 8.72 ;
      RECT 5.65 8.65 5.81 8.72 ;
      RECT 7.29 8.65 7.45 8.72 ;
      RECT 8.13 8.65 8.29 8.72 ;
      RECT 9.77 8.65 9.93 8.72 ;
      RECT 0.62 8.72 0.92 8.88 ;
      RECT 2.26 8.72 2.56 8.88 ;
      RECT 3.1 8.72 3.4 8.88 ;
      RECT 4.74 8.72 5.04 8.88 ;
      RECT 5.58 8.72 5.88 8.88 ;
      RECT 7.22 8.72 7.52 8.88 ;
      RECT 8.06 8.72 8.36 8.88 ;
      RECT 9.7 8.72 10 8.88 ;
      RECT 0.69 8.88 0.85 9.32 ;
      RECT 2.33 8.88 2.49 9.53 ;
      RECT 3.17 8.88 3.33 9.32 ;
      RECT 4.81 8.88 4.97 9.53 ;
      RECT 5.65 8.88 5.81 9.32 ;
      RECT 7.29 8.88 7.45 9.53 ;
      RECT 8.13 8.88 8.29 9.32 ;
      RECT 9.77 8.88 9.93 9.53 ;
      RECT 0.69 9.32 1.27 9.53 ;
      RECT 1.91 9.32 2.33 9.53 ;
      RECT 3.17 9.32 3.75 9.53 ;
      RECT 4.39 9.32 4.81 9.53 ;
      RECT 5.65 9.32 6.23 9.53 ;
      RECT 6.87 9.32 7.29 9.53 ;
      RECT 8.13 9.32 8.71 9.53 ;
      RECT 9.35 9.32 9.77 9.53 ;
      RECT 0.69 10.435 1.325 10.645 ;
      RECT 1.855 10.435 2.49 10.645 ;
      RECT 3.17 10.435 3.805 10.645 ;
      RECT 4.335 10.435 4.97 10.645 ;
      RECT 5.65 10.435 6.285 10.645 ;
      RECT 6.815 10.435 7.45 10.645 ;
      RECT 8.13 10.435 8.765 10.645 ;
      RECT 9.295 10.435 9.93 10.645 ;
      RECT 0.62 10.46 0.69 10.62 ;
      RECT 2.49 10.46 2.56 10.62 ;
      RECT 3.1 10.46 3.17 10.62 ;
      RECT 4.97 10.46 5.04 10.62 ;
      RECT 5.58 10.46 5.65 10.62 ;
      RECT 7.45 10.46 7.52 10.62 ;
      RECT 8.06 10.46 8.13 10.62 ;
      RECT 9.93 10.46 10 10.62 ;
      RECT 0.69 11.55 1.27 11.76 ;
      RECT 1.91 11.55 2.49 11.76 ;
      RECT 3.17 11.55 3.75 11.76 ;
      RECT 4.39 11.55 4.97 11.76 ;
      RECT 5.65 11.55 6.23 11.76 ;
      RECT 6.87 11.55 7.45 11.76 ;
      RECT 8.13 11.55 8.71 11.76 ;
      RECT 9.35 11.55 9.93 11.76 ;
      RECT 0.69 11.76 0.85 12.43 ;
      RECT 2.33 11.76 2.49 12.2 ;
      RECT 3.17 11.76 3.33 12.43 ;
      RECT 4.81 11.76 4.97 12.2 ;
      RECT 5.65 11.76 5.81 12.43 ;
      RECT 7.29 11.76 7.45 12.2 ;
      RECT 8.13 11.76 8.29 12.43 ;
      RECT 9.77 11.76 9.93 12.2 ;
      RECT 1.485 12.035 1.695 12.465 ;
      RECT 3.965 12.035 4.175 12.465 ;
      RECT 6.445 12.035 6.655 12.465 ;
      RECT 8.925 12.035 9.135 12.465 ;
      RECT 0.62 12.2 0.69 12.36 ;
      RECT 0.85 12.2 0.92 12.36 ;
      RECT 2.26 12.2 2.56 12.36 ;
      RECT 3.1 12.2 3.17 12.36 ;
      RECT 3.33 12.2 3.4 12.36 ;
      RECT 4.74 12.2 5.04 12.36 ;
      RECT 5.58 12.2 5.65 12.36 ;
      RECT 5.81 12.2 5.88 12.36 ;
      RECT 7.22 12.2 7.52 12.36 ;
      RECT 8.06 12.2 8.13 12.36 ;
      RECT 8.29 12.2 8.36 12.36 ;
      RECT 9.7 12.2 10 12.36 ;
      RECT 2.33 12.36 2.49 12.43 ;
      RECT 4.81 12.36 4.97 12.43 ;
      RECT 7.29 12.36 7.45 12.43 ;
      RECT 9.77 12.36 9.93 12.43 ;
      RECT 2.725 12.455 2.935 12.885 ;
      RECT 5.205 12.455 5.415 12.885 ;
      RECT 7.685 12.455 7.895 12.885 ;
      RECT 0.665 12.845 0.875 12.98 ;
      RECT 2.305 12.845 2.515 12.98 ;
      RECT 3.145 12.845 3.355 12.98 ;
      RECT 4.785 12.845 4.995 12.98 ;
      RECT 5.625 12.845 5.835 12.98 ;
      RECT 7.265 12.845 7.475 12.98 ;
      RECT 8.105 12.845 8.315 12.98 ;
      RECT 9.745 12.845 9.955 12.98 ;
      RECT 0.62 12.98 0.92 13.14 ;
      RECT 2.26 12.98 2.56 13.14 ;
      RECT 3.1 12.98 3.4 13.14 ;
      RECT 4.74 12.98 5.04 13.14 ;
      RECT 5.58 12.98 5.88 13.14 ;
      RECT 7.22 12.98 7.52 13.14 ;
      RECT 8.06 12.98 8.36 13.14 ;
      RECT 9.7 12.98 10 13.14 ;
      RECT 0.665 13.14 0.875 13.275 ;
      RECT 2.305 13.14 2.515 13.275 ;
      RECT 3.145 13.14 3.355 13.275 ;
      RECT 4.785 13.14 4.995 13.275 ;
      RECT 5.625 13.14 5.835 13.275 ;
      RECT 7.265 13.14 7.475 13.275 ;
      RECT 8.105 13.14 8.315 13.275 ;
      RECT 9.745 13.14 9.955 13.275 ;
      RECT 2.725 13.235 2.935 13.665 ;
      RECT 5.205 13.235 5.415 13.665 ;
      RECT 7.685 13.235 7.895 13.665 ;
      RECT 1.485 13.655 1.695 14.085 ;
      RECT 3.965 13.655 4.175 14.085 ;
      RECT 6.445 13.655 6.655 14.085 ;
      RECT 8.925 13.655 9.135 14.085 ;
      RECT 0.69 13.69 0.85 13.76 ;
      RECT 2.33 13.69 2.49 13.76 ;
      RECT 3.17 13.69 3.33 13.76 ;
      RECT 4.81 13.69 4.97 13.76 ;
      RECT 5.65 13.69 5.81 13.76 ;
      RECT 7.29 13.69 7.45 13.76 ;
      RECT 8.13 13.69 8.29 13.76 ;
      RECT 9.77 13.69 9.93 13.76 ;
      RECT 0.62 13.76 0.92 13.92 ;
      RECT 2.26 13.76 2.56 13.92 ;
      RECT 3.1 13.76 3.4 13.92 ;
      RECT 4.74 13.76 5.04 13.92 ;
      RECT 5.58 13.76 5.88 13.92 ;
      RECT 7.22 13.76 7.52 13.92 ;
      RECT 8.06 13.76 8.36 13.92 ;
      RECT 9.7 13.76 10 13.92 ;
      RECT 0.69 13.92 0.85 14.36 ;
      RECT 2.33 13.92 2.49 14.57 ;
      RECT 3.17 13.92 3.33 14.36 ;
      RECT 4.81 13.92 4.97 14.57 ;
      RECT 5.65 13.92 5.81 14.36 ;
      RECT 7.29 13.92 7.45 14.57 ;
      RECT 8.13 13.92 8.29 14.36 ;
      RECT 9.77 13.92 9.93 14.57 ;
      RECT 0.69 14.36 1.27 14.57 ;
      RECT 1.91 14.36 2.33 14.57 ;
      RECT 3.17 14.36 3.75 14.57 ;
      RECT 4.39 14.36 4.81 14.57 ;
      RECT 5.65 14.36 6.23 14.57 ;
      RECT 6.87 14.36 7.29 14.57 ;
      RECT 8.13 14.36 8.71 14.57 ;
      RECT 9.35 14.36 9.77 14.57 ;
      RECT 0.69 15.475 1.325 15.685 ;
      RECT 1.855 15.475 2.49 15.685 ;
      RECT 3.17 15.475 3.805 15.685 ;
      RECT 4.335 15.475 4.97 15.685 ;
      RECT 5.65 15.475 6.285 15.685 ;
      RECT 6.815 15.475 7.45 15.685 ;
      RECT 8.13 15.475 8.765 15.685 ;
      RECT 9.295 15.475 9.93 15.685 ;
      RECT 0.62 15.5 0.69 15.66 ;
      RECT 2.49 15.5 2.56 15.66 ;
      RECT 3.1 15.5 3.17 15.66 ;
      RECT 4.97 15.5 5.04 15.66 ;
      RECT 5.58 15.5 5.65 15.66 ;
      RECT 7.45 15.5 7.52 15.66 ;
      RECT 8.06 15.5 8.13 15.66 ;
      RECT 9.93 15.5 10 15.66 ;
      RECT 0.69 16.59 1.27 16.8 ;
      RECT 1.91 16.59 2.49 16.8 ;
      RECT 3.17 16.59 3.75 16.8 ;
      RECT 4.39 16.59 4.97 16.8 ;
      RECT 5.65 16.59 6.23 16.8 ;
      RECT 6.87 16.59 7.45 16.8 ;
      RECT 8.13 16.59 8.71 16.8 ;
      RECT 9.35 16.59 9.93 16.8 ;
      RECT 0.69 16.8 0.85 17.47 ;
      RECT 2.33 16.8 2.49 17.24 ;
      RECT 3.17 16.8 3.33 17.47 ;
      RECT 4.81 16.8 4.97 17.24 ;
      RECT 5.65 16.8 5.81 17.47 ;
      RECT 7.29 16.8 7.45 17.24 ;
      RECT 8.13 16.8 8.29 17.47 ;
      RECT 9.77 16.8 9.93 17.24 ;
      RECT 1.485 17.075 1.695 17.505 ;
      RECT 3.965 17.075 4.175 17.505 ;
      RECT 6.445 17.075 6.655 17.505 ;
      RECT 8.925 17.075 9.135 17.505 ;
      RECT 0.62 17.24 0.69 17.4 ;
      RECT 0.85 17.24 0.92 17.4 ;
      RECT 2.26 17.24 2.56 17.4 ;
      RECT 3.1 17.24 3.17 17.4 ;
      RECT 3.33 17.24 3.4 17.4 ;
      RECT 4.74 17.24 5.04 17.4 ;
      RECT 5.58 17.24 5.65 17.4 ;
      RECT 5.81 17.24 5.88 17.4 ;
      RECT 7.22 17.24 7.52 17.4 ;
      RECT 8.06 17.24 8.13 17.4 ;
      RECT 8.29 17.24 8.36 17.4 ;
      RECT 9.7 17.24 10 17.4 ;
      RECT 2.33 17.4 2.49 17.47 ;
      RECT 4.81 17.4 4.97 17.47 ;
      RECT 7.29 17.4 7.45 17.47 ;
      RECT 9.77 17.4 9.93 17.47 ;
      RECT 2.725 17.495 2.935 17.925 ;
      RECT 5.205 17.495 5.415 17.925 ;
      RECT 7.685 17.495 7.895 17.925 ;
      RECT 0.665 17.885 0.875 18.02 ;
      RECT 2.305 17.885 2.515 18.02 ;
      RECT 3.145 17.885 3.355 18.02 ;
      RECT 4.785 17.885 4.995 18.02 ;
      RECT 5.625 17.885 5.835 18.02 ;
      RECT 7.265 17.885 7.475 18.02 ;
      RECT 8.105 17.885 8.315 18.02 ;
      RECT 9.745 17.885 9.955 18.02 ;
      RECT 0.62 18.02 0.92 18.18 ;
      RECT 2.26 18.02 2.56 18.18 ;
      RECT 3.1 18.02 3.4 18.18 ;
      RECT 4.74 18.02 5.04 18.18 ;
      RECT 5.58 18.02 5.88 18.18 ;
      RECT 7.22 18.02 7.52 18.18 ;
      RECT 8.06 18.02 8.36 18.18 ;
      RECT 9.7 18.02 10 18.18 ;
      RECT 0.665 18.18 0.875 18.315 ;
      RECT 2.305 18.18 2.515 18.315 ;
      RECT 3.145 18.18 3.355 18.315 ;
      RECT 4.785 18.18 4.995 18.315 ;
      RECT 5.625 18.18 5.835 18.315 ;
      RECT 7.265 18.18 7.475 18.315 ;
      RECT 8.105 18.18 8.315 18.315 ;
      RECT 9.745 18.18 9.955 18.315 ;
      RECT 2.725 18.275 2.935 18.705 ;
      RECT 5.205 18.275 5.415 18.705 ;
      RECT 7.685 18.275 7.895 18.705 ;
      RECT 1.485 18.695 1.695 19.125 ;
      RECT 3.965 18.695 4.175 19.125 ;
      RECT 6.445 18.695 6.655 19.125 ;
      RECT 8.925 18.695 9.135 19.125 ;
      RECT 0.69 18.73 0.85 18.8 ;
      RECT 2.33 18.73 2.49 18.8 ;
      RECT 3.17 18.73 3.33 18.8 ;
      RECT 4.81 18.73 4.97 18.8 ;
      RECT 5.65 18.73 5.81 18.8 ;
      RECT 7.29 18.73 7.45 18.8 ;
      RECT 8.13 18.73 8.29 18.8 ;
      RECT 9.77 18.73 9.93 18.8 ;
      RECT 0.62 18.8 0.92 18.96 ;
      RECT 2.26 18.8 2.56 18.96 ;
      RECT 3.1 18.8 3.4 18.96 ;
      RECT 4.74 18.8 5.04 18.96 ;
      RECT 5.58 18.8 5.88 18.96 ;
      RECT 7.22 18.8 7.52 18.96 ;
      RECT 8.06 18.8 8.36 18.96 ;
      RECT 9.7 18.8 10 18.96 ;
      RECT 0.69 18.96 0.85 19.4 ;
      RECT 2.33 18.96 2.49 19.61 ;
      RECT 3.17 18.96 3.33 19.4 ;
      RECT 4.81 18.96 4.97 19.61 ;
      RECT 5.65 18.96 5.81 19.4 ;
      RECT 7.29 18.96 7.45 19.61 ;
      RECT 8.13 18.96 8.29 19.4 ;
      RECT 9.77 18.96 9.93 19.61 ;
      RECT 0.69 19.4 1.27 19.61 ;
      RECT 1.91 19.4 2.33 19.61 ;
      RECT 3.17 19.4 3.75 19.61 ;
      RECT 4.39 19.4 4.81 19.61 ;
      RECT 5.65 19.4 6.23 19.61 ;
      RECT 6.87 19.4 7.29 19.61 ;
      RECT 8.13 19.4 8.71 19.61 ;
      RECT 9.35 19.4 9.77 19.61 ;
      RECT 0.69 20.515 1.325 20.725 ;
      RECT 1.855 20.515 2.49 20.725 ;
      RECT 3.17 20.515 3.805 20.725 ;
      RECT 4.335 20.515 4.97 20.725 ;
      RECT 5.65 20.515 6.285 20.725 ;
      RECT 6.815 20.515 7.45 20.725 ;
      RECT 8.13 20.515 8.765 20.725 ;
      RECT 9.295 20.515 9.93 20.725 ;
      RECT 0.62 20.54 0.69 20.7 ;
      RECT 2.49 20.54 2.56 20.7 ;
      RECT 3.1 20.54 3.17 20.7 ;
      RECT 4.97 20.54 5.04 20.7 ;
      RECT 5.58 20.54 5.65 20.7 ;
      RECT 7.45 20.54 7.52 20.7 ;
      RECT 8.06 20.54 8.13 20.7 ;
      RECT 9.93 20.54 10 20.7 ;
    LAYER Metal2 ;
      RECT 1.08 0.095 1.28 0.825 ;
      RECT 1.9 0.095 2.1 0.825 ;
      RECT 3.56 0.095 3.76 0.825 ;
      RECT 4.38 0.095 4.58 0.825 ;
      RECT 6.04 0.095 6.24 0.825 ;
      RECT 6.86 0.095 7.06 0.825 ;
      RECT 8.52 0.095 8.72 0.825 ;
      RECT 9.34 0.095 9.54 0.825 ;
      RECT 0.25 0.46 0.45 2.2 ;
      RECT 1.49 0.46 1.69 2.2 ;
      RECT 2.73 0.46 2.93 2.2 ;
      RECT 3.97 0.46 4.17 2.2 ;
      RECT 5.21 0.46 5.41 2.2 ;
      RECT 6.45 0.46 6.65 2.2 ;
      RECT 7.69 0.46 7.89 2.2 ;
      RECT 8.93 0.46 9.13 2.2 ;
      RECT 10.17 0.46 10.37 20.62 ;
      RECT 0.69 1.035 1.25 1.96 ;
      RECT 1.93 1.035 2.49 1.96 ;
      RECT 3.17 1.035 3.73 1.96 ;
      RECT 4.41 1.035 4.97 1.96 ;
      RECT 5.65 1.035 6.21 1.96 ;
      RECT 6.89 1.035 7.45 1.96 ;
      RECT 8.13 1.035 8.69 1.96 ;
      RECT 9.37 1.035 9.93 1.96 ;
      RECT 0.25 2.2 10.17 2.405 ;
      RECT 0.25 2.405 0.45 3.555 ;
      RECT 1.08 2.405 2.1 3.555 ;
      RECT 2.73 2.405 2.93 3.555 ;
      RECT 3.56 2.405 4.58 3.555 ;
      RECT 5.21 2.405 5.41 3.555 ;
      RECT 6.04 2.405 7.06 3.555 ;
      RECT 7.69 2.405 7.89 3.555 ;
      RECT 8.52 2.405 9.54 3.555 ;
      RECT 0.67 2.615 0.87 3.345 ;
      RECT 2.31 2.615 2.51 3.345 ;
      RECT 3.15 2.615 3.35 3.345 ;
      RECT 4.79 2.615 4.99 3.345 ;
      RECT 5.63 2.615 5.83 3.345 ;
      RECT 7.27 2.615 7.47 3.345 ;
      RECT 8.11 2.615 8.31 3.345 ;
      RECT 9.75 2.615 9.95 3.345 ;
      RECT 0.25 3.555 10.17 3.76 ;
      RECT 0.25 3.76 0.45 7.24 ;
      RECT 1.49 3.76 1.69 7.24 ;
      RECT 2.73 3.76 2.93 7.24 ;
      RECT 3.97 3.76 4.17 7.24 ;
      RECT 5.21 3.76 5.41 7.24 ;
      RECT 6.45 3.76 6.65 7.24 ;
      RECT 7.69 3.76 7.89 7.24 ;
      RECT 8.93 3.76 9.13 7.24 ;
      RECT 0.69 4 1.25 4.925 ;
      RECT 1.93 4 2.49 4.925 ;
      RECT 3.17 4 3.73 4.925 ;
      RECT 4.41 4 4.97 4.925 ;
      RECT 5.65 4 6.21 4.925 ;
      RECT 6.89 4 7.45 4.925 ;
      RECT 8.13 4 8.69 4.925 ;
      RECT 9.37 4 9.93 4.925 ;
      RECT 1.08 5.135 1.28 5.865 ;
      RECT 1.9 5.135 2.1 5.865 ;
      RECT 3.56 5.135 3.76 5.865 ;
      RECT 4.38 5.135 4.58 5.865 ;
      RECT 6.04 5.135 6.24 5.865 ;
      RECT 6.86 5.135 7.06 5.865 ;
      RECT 8.52 5.135 8.72 5.865 ;
      RECT 9.34 5.135 9.54 5.865 ;
      RECT 0.69 6.075 1.25 7 ;
      RECT 1.93 6.075 2.49 7 ;
      RECT 3.17 6.075 3.73 7 ;
      RECT 4.41 6.075 4.97 7 ;
      RECT 5.65 6.075 6.21 7 ;
      RECT 6.89 6.075 7.45 7 ;
      RECT 8.13 6.075 8.69 7 ;
      RECT 9.37 6.075 9.93 7 ;
      RECT 0.25 7.24 10.17 7.445 ;
      RECT 0.25 7.445 0.45 8.595 ;
      RECT 1.08 7.445 2.1 8.595 ;
      RECT 2.73 7.445 2.93 8.595 ;
      RECT 3.56 7.445 4.58 8.595 ;
      RECT 5.21 7.445 5.41 8.595 ;
      RECT 6.04 7.445 7.06 8.595 ;
      RECT 7.69 7.445 7.89 8.595 ;
      RECT 8.52 7.445 9.54 8.595 ;
      RECT 0.67 7.655 0.87 8.385 ;
      RECT 2.31 7.655 2.51 8.385 ;
      RECT 3.15 7.655 3.35 8.385 ;
      RECT 4.79 7.655 4.99 8.385 ;
      RECT 5.63 7.655 5.83 8.385 ;
      RECT 7.27 7.655 7.47 8.385 ;
      RECT 8.11 7.655 8.31 8.385 ;
      RECT 9.75 7.655 9.95 8.385 ;
      RECT 0.25 8.595 10.17 8.8 ;
      RECT 0.25 8.8 0.45 12.28 ;
      RECT 1.49 8.8 1.69 12.28 ;
      RECT 2.73 8.8 2.93 12.28 ;
      RECT 3.97 8.8 4.17 12.28 ;
      RECT 5.21 8.8 5.41 12.28 ;
      RECT 6.45 8.8 6.65 12.28 ;
      RECT 7.69 8.8 7.89 12.28 ;
      RECT 8.93 8.8 9.13 12.28 ;
      RECT 0.69 9.04 1.25 9.965 ;
      RECT 1.93 9.04 2.49 9.965 ;
      RECT 3.17 9.04 3.73 9.965 ;
      RECT 4.41 9.04 4.97 9.965 ;
      RECT 5.65 9.04 6.21 9.965 ;
      RECT 6.89 9.04 7.45 9.965 ;
      RECT 8.13 9.04 8.69 9.965 ;
      RECT 9.37 9.04 9.93 9.965 ;
      RECT 1.08 10.175 1.28 10.905 ;
      RECT 1.9 10.175 2.1 10.905 ;
      RECT 3.56 10.175 3.76 10.905 ;
      RECT 4.38 10.175 4.58 10.905 ;
      RECT 6.04 10.175 6.24 10.905 ;
      RECT 6.86 10.175 7.06 10.905 ;
      RECT 8.52 10.175 8.72 10.905 ;
      RECT 9.34 10.175 9.54 10.905 ;
      RECT 0.69 11.115 1.25 12.04 ;
      RECT 1.93 11.115 2.49 12.04 ;
      RECT 3.17 11.115 3.73 12.04 ;
      RECT 4.41 11.115 4.97 12.04 ;
      RECT 5.65 11.115 6.21 12.04 ;
      RECT 6.89 11.115 7.45 12.04 ;
      RECT 8.13 11.115 8.69 12.04 ;
      RECT 9.37 11.115 9.93 12.04 ;
      RECT 0.25 12.28 10.17 12.485 ;
      RECT 0.25 12.485 0.45 13.635 ;
      RECT 1.08 12.485 2.1 13.635 ;
      RECT 2.73 12.485 2.93 13.635 ;
      RECT 3.56 12.485 4.58 13.635 ;
      RECT 5.21 12.485 5.41 13.635 ;
      RECT 6.04 12.485 7.06 13.635 ;
      RECT 7.69 12.485 7.89 13.635 ;
      RECT 8.52 12.485 9.54 13.635 ;
      RECT 0.67 12.695 0.87 13.425 ;
      RECT 2.31 12.695 2.51 13.425 ;
      RECT 3.15 12.695 3.35 13.425 ;
      RECT 4.79 12.695 4.99 13.425 ;
      RECT 5.63 12.695 5.83 13.425 ;
      RECT 7.27 12.695 7.47 13.425 ;
      RECT 8.11 12.695 8.31 13.425 ;
      RECT 9.75 12.695 9.95 13.425 ;
      RECT 0.25 13.635 10.17 13.84 ;
      RECT 0.25 13.84 0.45 17.32 ;
      RECT 1.49 13.84 1.69 17.32 ;
      RECT 2.73 13.84 2.93 17.32 ;
      RECT 3.97 13.84 4.17 17.32 ;
      RECT 5.21 13.84 5.41 17.32 ;
      RECT 6.45 13.84 6.65 17.32 ;
      RECT 7.69 13.84 7.89 17.32 ;
      RECT 8.93 13.84 9.13 17.32 ;
      RECT 0.69 14.08 1.25 15.005 ;
      RECT 1.93 14.08 2.49 15.005 ;
      RECT 3.17 14.08 3.73 15.005 ;
      RECT 4.41 14.08 4.97 15.005 ;
      RECT 5.65 14.08 6.21 15.005 ;
      RECT 6.89 14.08 7.45 15.005 ;
      RECT 8.13 14.08 8.69 15.005 ;
      RECT 9.37 14.08 9.93 15.005 ;
      RECT 1.08 15.215 1.28 15.945 ;
      RECT 1.9 15.215 2.1 15.945 ;
      RECT 3.56 15.215 3.76 15.945 ;
      RECT 4.38 15.215 4.58 15.945 ;
      RECT 6.04 15.215 6.24 15.945 ;
      RECT 6.86 15.215 7.06 15.945 ;
      RECT 8.52 15.215 8.72 15.945 ;
      RECT 9.34 15.215 9.54 15.945 ;
      RECT 0.69 16.155 1.25 17.08 ;
      RECT 1.93 16.155 2.49 17.08 ;
      RECT 3.17 16.155 3.73 17.08 ;
      RECT 4.41 16.155 4.97 17.08 ;
      RECT 5.65 16.155 6.21 17.08 ;
      RECT 6.89 16.155 7.45 17.08 ;
      RECT 8.13 16.155 8.69 17.08 ;
      RECT 9.37 16.155 9.93 17.08 ;
      RECT 0.25 17.32 10.17 17.525 ;
      RECT 0.25 17.525 0.45 18.675 ;
      RECT 1.08 17.525 2.1 18.675 ;
      RECT 2.73 17.525 2.93 18.675 ;
      RECT 3.56 17.525 4.58 18.675 ;
      RECT 5.21 17.525 5.41 18.675 ;
      RECT 6.04 17.525 7.06 18.675 ;
      RECT 7.69 17.525 7.89 18.675 ;
      RECT 8.52 17.525 9.54 18.675 ;
      RECT 0.67 17.735 0.87 18.465 ;
      RECT 2.31 17.735 2.51 18.465 ;
      RECT 3.15 17.735 3.35 18.465 ;
      RECT 4.79 17.735 4.99 18.465 ;
      RECT 5.63 17.735 5.83 18.465 ;
      RECT 7.27 17.735 7.47 18.465 ;
      RECT 8.11 17.735 8.31 18.465 ;
      RECT 9.75 17.735 9.95 18.465 ;
      RECT 0.25 18.675 10.17 18.88 ;
      RECT 0.25 18.88 0.45 20.62 ;
      RECT 1.49 18.88 1.69 20.62 ;
      RECT 2.73 18.88 2.93 20.62 ;
      RECT 3.97 18.88 4.17 20.62 ;
      RECT 5.21 18.88 5.41 20.62 ;
      RECT 6.45 18.88 6.65 20.62 ;
      RECT 7.69 18.88 7.89 20.62 ;
      RECT 8.93 18.88 9.13 20.62 ;
      RECT 0.69 19.12 1.25 20.045 ;
      RECT 1.93 19.12 2.49 20.045 ;
      RECT 3.17 19.12 3.73 20.045 ;
      RECT 4.41 19.12 4.97 20.045 ;
      RECT 5.65 19.12 6.21 20.045 ;
      RECT 6.89 19.12 7.45 20.045 ;
      RECT 8.13 19.12 8.69 20.045 ;
      RECT 9.37 19.12 9.93 20.045 ;
      RECT 1.08 20.255 1.28 20.985 ;
      RECT 1.9 20.255 2.1 20.985 ;
      RECT 3.56 20.255 3.76 20.985 ;
      RECT 4.38 20.255 4.58 20.985 ;
      RECT 6.04 20.255 6.24 20.985 ;
      RECT 6.86 20.255 7.06 20.985 ;
      RECT 8.52 20.255 8.72 20.985 ;
      RECT 9.34 20.255 9.54 20.985 ;
    LAYER Metal3 ;
      RECT 1.08 0.095 1.28 0.825 ;
      RECT 1.9 0.095 2.1 0.825 ;
      RECT 3.56 0.095 3.76 0.825 ;
      RECT 4.38 0.095 4.58 0.825 ;
      RECT 6.04 0.095 6.24 0.825 ;
      RECT 6.86 0.095 7.06 0.825 ;
      RECT 8.52 0.095 8.72 0.825 ;
      RECT 9.34 0.095 9.54 0.825 ;
      RECT 0.25 0.46 0.45 20.62 ;
      RECT 1.49 0.46 1.69 20.62 ;
      RECT 2.73 0.46 2.93 20.62 ;
      RECT 3.97 0.46 4.17 20.62 ;
      RECT 5.21 0.46 5.41 20.62 ;
      RECT 6.45 0.46 6.65 20.62 ;
      RECT 7.69 0.46 7.89 20.62 ;
      RECT 8.93 0.46 9.13 20.62 ;
      RECT 10.17 0.46 10.37 20.62 ;
      RECT 0.69 1.035 1.25 2.405 ;
      RECT 1.93 1.035 2.49 2.405 ;
      RECT 3.17 1.035 3.73 2.405 ;
      RECT 4.41 1.035 4.97 2.405 ;
      RECT 5.65 1.035 6.21 2.405 ;
      RECT 6.89 1.035 7.45 2.405 ;
      RECT 8.13 1.035 8.69 2.405 ;
      RECT 9.37 1.035 9.93 2.405 ;
      RECT 0.67 2.615 0.87 3.345 ;
      RECT 2.31 2.615 2.51 3.345 ;
      RECT 3.15 2.615 3.35 3.345 ;
      RECT 4.79 2.615 4.99 3.345 ;
      RECT 5.63 2.615 5.83 3.345 ;
      RECT 7.27 2.615 7.47 3.345 ;
      RECT 8.11 2.615 8.31 3.345 ;
      RECT 9.75 2.615 9.95 3.345 ;
      RECT 0.69 3.555 1.25 4.925 ;
      RECT 1.93 3.555 2.49 4.925 ;
      RECT 3.17 3.555 3.73 4.925 ;
      RECT 4.41 3.555 4.97 4.925 ;
      RECT 5.65 3.555 6.21 4.925 ;
      RECT 6.89 3.555 7.45 4.925 ;
      RECT 8.13 3.555 8.69 4.925 ;
      RECT 9.37 3.555 9.93 4.925 ;
      RECT 1.08 5.135 1.28 5.865 ;
      RECT 1.9 5.135 2.1 5.865 ;
      RECT 3.56 5.135 3.76 5.865 ;
      RECT 4.38 5.135 4.58 5.865 ;
      RECT 6.04 5.135 6.24 5.865 ;
      RECT 6.86 5.135 7.06 5.865 ;
      RECT 8.52 5.135 8.72 5.865 ;
      RECT 9.34 5.135 9.54 5.865 ;
      RECT 0.69 6.075 1.25 7.445 ;
      RECT 1.93 6.075 2.49 7.445 ;
      RECT 3.17 6.075 3.73 7.445 ;
      RECT 4.41 6.075 4.97 7.445 ;
      RECT 5.65 6.075 6.21 7.445 ;
      RECT 6.89 6.075 7.45 7.445 ;
      RECT 8.13 6.075 8.69 7.445 ;
      RECT 9.37 6.075 9.93 7.445 ;
      RECT 0.67 7.655 0.87 8.385 ;
      RECT 2.31 7.655 2.51 8.385 ;
      RECT 3.15 7.655 3.35 8.385 ;
      RECT 4.79 7.655 4.99 8.385 ;
      RECT 5.63 7.655 5.83 8.385 ;
      RECT 7.27 7.655 7.47 8.385 ;
      RECT 8.11 7.655 8.31 8.385 ;
      RECT 9.75 7.655 9.95 8.385 ;
      RECT 0.69 8.595 1.25 9.965 ;
      RECT 1.93 8.595 2.49 9.965 ;
      RECT 3.17 8.595 3.73 9.965 ;
      RECT 4.41 8.595 4.97 9.965 ;
      RECT 5.65 8.595 6.21 9.965 ;
      RECT 6.89 8.595 7.45 9.965 ;
      RECT 8.13 8.595 8.69 9.965 ;
      RECT 9.37 8.595 9.93 9.965 ;
      RECT 1.08 10.175 1.28 10.905 ;
      RECT 1.9 10.175 2.1 10.905 ;
      RECT 3.56 10.175 3.76 10.905 ;
      RECT 4.38 10.175 4.58 10.905 ;
      RECT 6.04 10.175 6.24 10.905 ;
      RECT 6.86 10.175 7.06 10.905 ;
      RECT 8.52 10.175 8.72 10.905 ;
      RECT 9.34 10.175 9.54 10.905 ;
      RECT 0.69 11.115 1.25 12.485 ;
      RECT 1.93 11.115 2.49 12.485 ;
      RECT 3.17 11.115 3.73 12.485 ;
      RECT 4.41 11.115 4.97 12.485 ;
      RECT 5.65 11.115 6.21 12.485 ;
      RECT 6.89 11.115 7.45 12.485 ;
      RECT 8.13 11.115 8.69 12.485 ;
      RECT 9.37 11.115 9.93 12.485 ;
      RECT 0.67 12.695 0.87 13.425 ;
      RECT 2.31 12.695 2.51 13.425 ;
      RECT 3.15 12.695 3.35 13.425 ;
      RECT 4.79 12.695 4.99 13.425 ;
      RECT 5.63 12.695 5.83 13.425 ;
      RECT 7.27 12.695 7.47 13.425 ;
      RECT 8.11 12.695 8.31 13.425 ;
      RECT 9.75 12.695 9.95 13.425 ;
      RECT 0.69 13.635 1.25 15.005 ;
      RECT 1.93 13.635 2.49 15.005 ;
      RECT 3.17 13.635 3.73 15.005 ;
      RECT 4.41 13.635 4.97 15.005 ;
      RECT 5.65 13.635 6.21 15.005 ;
      RECT 6.89 13.635 7.45 15.005 ;
      RECT 8.13 13.635 8.69 15.005 ;
      RECT 9.37 13.635 9.93 15.005 ;
      RECT 1.08 15.215 1.28 15.945 ;
      RECT 1.9 15.215 2.1 15.945 ;
      RECT 3.56 15.215 3.76 15.945 ;
      RECT 4.38 15.215 4.58 15.945 ;
      RECT 6.04 15.215 6.24 15.945 ;
      RECT 6.86 15.215 7.06 15.945 ;
      RECT 8.52 15.215 8.72 15.945 ;
      RECT 9.34 15.215 9.54 15.945 ;
      RECT 0.69 16.155 1.25 17.525 ;
      RECT 1.93 16.155 2.49 17.525 ;
      RECT 3.17 16.155 3.73 17.525 ;
      RECT 4.41 16.155 4.97 17.525 ;
      RECT 5.65 16.155 6.21 17.525 ;
      RECT 6.89 16.155 7.45 17.525 ;
      RECT 8.13 16.155 8.69 17.525 ;
      RECT 9.37 16.155 9.93 17.525 ;
      RECT 0.67 17.735 0.87 18.465 ;
      RECT 2.31 17.735 2.51 18.465 ;
      RECT 3.15 17.735 3.35 18.465 ;
      RECT 4.79 17.735 4.99 18.465 ;
      RECT 5.63 17.735 5.83 18.465 ;
      RECT 7.27 17.735 7.47 18.465 ;
      RECT 8.11 17.735 8.31 18.465 ;
      RECT 9.75 17.735 9.95 18.465 ;
      RECT 0.69 18.675 1.25 20.045 ;
      RECT 1.93 18.675 2.49 20.045 ;
      RECT 3.17 18.675 3.73 20.045 ;
      RECT 4.41 18.675 4.97 20.045 ;
      RECT 5.65 18.675 6.21 20.045 ;
      RECT 6.89 18.675 7.45 20.045 ;
      RECT 8.13 18.675 8.69 20.045 ;
      RECT 9.37 18.675 9.93 20.045 ;
      RECT 1.08 20.255 1.28 20.985 ;
      RECT 1.9 20.255 2.1 20.985 ;
      RECT 3.56 20.255 3.76 20.985 ;
      RECT 4.38 20.255 4.58 20.985 ;
      RECT 6.04 20.255 6.24 20.985 ;
      RECT 6.86 20.255 7.06 20.985 ;
      RECT 8.52 20.255 8.72 20.985 ;
      RECT 9.34 20.255 9.54 20.985 ;
    LAYER Metal4 ;
      RECT 1.08 0.095 1.28 0.825 ;
      RECT 1.9 0.095 2.1 0.825 ;
      RECT 3.56 0.095 3.76 0.825 ;
      RECT 4.38 0.095 4.58 0.825 ;
      RECT 6.04 0.095 6.24 0.825 ;
      RECT 6.86 0.095 7.06 0.825 ;
      RECT 8.52 0.095 8.72 0.825 ;
      RECT 9.34 0.095 9.54 0.825 ;
      RECT 1.49 0.46 1.69 6.075 ;
      RECT 3.97 0.46 4.17 6.075 ;
      RECT 6.45 0.46 6.65 6.075 ;
      RECT 8.93 0.46 9.13 6.075 ;
      RECT 1.11 1.035 1.49 4.925 ;
      RECT 1.69 1.035 2.07 4.925 ;
      RECT 3.59 1.035 3.97 4.925 ;
      RECT 4.17 1.035 4.55 4.925 ;
      RECT 6.07 1.035 6.45 4.925 ;
      RECT 6.65 1.035 7.03 4.925 ;
      RECT 8.55 1.035 8.93 4.925 ;
      RECT 9.13 1.035 9.51 4.925 ;
      RECT 0.25 1.355 0.45 2.085 ;
      RECT 2.73 1.355 2.93 2.085 ;
      RECT 5.21 1.355 5.41 2.085 ;
      RECT 7.69 1.355 7.89 2.085 ;
      RECT 10.17 1.355 10.37 2.085 ;
      RECT 0.25 3.875 0.45 4.605 ;
      RECT 2.73 3.875 2.93 4.605 ;
      RECT 5.21 3.875 5.41 4.605 ;
      RECT 7.69 3.875 7.89 4.605 ;
      RECT 10.17 3.875 10.37 4.605 ;
      RECT 1.08 5.135 1.28 5.865 ;
      RECT 1.9 5.135 2.1 5.865 ;
      RECT 3.56 5.135 3.76 5.865 ;
      RECT 4.38 5.135 4.58 5.865 ;
      RECT 6.04 5.135 6.24 5.865 ;
      RECT 6.86 5.135 7.06 5.865 ;
      RECT 8.52 5.135 8.72 5.865 ;
      RECT 9.34 5.135 9.54 5.865 ;
      RECT 1.11 6.075 2.07 9.965 ;
      RECT 3.59 6.075 4.55 9.965 ;
      RECT 6.07 6.075 7.03 9.965 ;
      RECT 8.55 6.075 9.51 9.965 ;
      RECT 0.25 6.395 0.45 7.125 ;
      RECT 2.73 6.395 2.93 7.125 ;
      RECT 5.21 6.395 5.41 7.125 ;
      RECT 7.69 6.395 7.89 7.125 ;
      RECT 10.17 6.395 10.37 7.125 ;
      RECT 0.25 8.915 0.45 9.645 ;
      RECT 2.73 8.915 2.93 9.645 ;
      RECT 5.21 8.915 5.41 9.645 ;
      RECT 7.69 8.915 7.89 9.645 ;
      RECT 10.17 8.915 10.37 9.645 ;
      RECT 1.49 9.965 1.69 16.155 ;
      RECT 3.97 9.965 4.17 16.155 ;
      RECT 6.45 9.965 6.65 16.155 ;
      RECT 8.93 9.965 9.13 16.155 ;
      RECT 1.08 10.175 1.28 10.905 ;
      RECT 1.9 10.175 2.1 10.905 ;
      RECT 3.56 10.175 3.76 10.905 ;
      RECT 4.38 10.175 4.58 10.905 ;
      RECT 6.04 10.175 6.24 10.905 ;
      RECT 6.86 10.175 7.06 10.905 ;
      RECT 8.52 10.175 8.72 10.905 ;
      RECT 9.34 10.175 9.54 10.905 ;
      RECT 1.11 11.115 1.49 15.005 ;
      RECT 1.69 11.115 2.07 15.005 ;
      RECT 3.59 11.115 3.97 15.005 ;
      RECT 4.17 11.115 4.55 15.005 ;
      RECT 6.07 11.115 6.45 15.005 ;
      RECT 6.65 11.115 7.03 15.005 ;
      RECT 8.55 11.115 8.93 15.005 ;
      RECT 9.13 11.115 9.51 15.005 ;
      RECT 0.25 11.435 0.45 12.165 ;
      RECT 2.73 11.435 2.93 12.165 ;
      RECT 5.21 11.435 5.41 12.165 ;
      RECT 7.69 11.435 7.89 12.165 ;
      RECT 10.17 11.435 10.37 12.165 ;
      RECT 0.25 13.955 0.45 14.685 ;
      RECT 2.73 13.955 2.93 14.685 ;
      RECT 5.21 13.955 5.41 14.685 ;
      RECT 7.69 13.955 7.89 14.685 ;
      RECT 10.17 13.955 10.37 14.685 ;
      RECT 1.08 15.215 1.28 15.945 ;
      RECT 1.9 15.215 2.1 15.945 ;
      RECT 3.56 15.215 3.76 15.945 ;
      RECT 4.38 15.215 4.58 15.945 ;
      RECT 6.04 15.215 6.24 15.945 ;
      RECT 6.86 15.215 7.06 15.945 ;
      RECT 8.52 15.215 8.72 15.945 ;
      RECT 9.34 15.215 9.54 15.945 ;
      RECT 1.11 16.155 2.07 20.045 ;
      RECT 3.59 16.155 4.55 20.045 ;
      RECT 6.07 16.155 7.03 20.045 ;
      RECT 8.55 16.155 9.51 20.045 ;
      RECT 0.25 16.475 0.45 17.205 ;
      RECT 2.73 16.475 2.93 17.205 ;
      RECT 5.21 16.475 5.41 17.205 ;
      RECT 7.69 16.475 7.89 17.205 ;
      RECT 10.17 16.475 10.37 17.205 ;
      RECT 0.25 18.995 0.45 19.725 ;
      RECT 2.73 18.995 2.93 19.725 ;
      RECT 5.21 18.995 5.41 19.725 ;
      RECT 7.69 18.995 7.89 19.725 ;
      RECT 10.17 18.995 10.37 19.725 ;
      RECT 1.49 20.045 1.69 20.62 ;
      RECT 3.97 20.045 4.17 20.62 ;
      RECT 6.45 20.045 6.65 20.62 ;
      RECT 8.93 20.045 9.13 20.62 ;
      RECT 1.08 20.255 1.28 20.985 ;
      RECT 1.9 20.255 2.1 20.985 ;
      RECT 3.56 20.255 3.76 20.985 ;
      RECT 4.38 20.255 4.58 20.985 ;
      RECT 6.04 20.255 6.24 20.985 ;
      RECT 6.86 20.255 7.06 20.985 ;
      RECT 8.52 20.255 8.72 20.985 ;
      RECT 9.34 20.255 9.54 20.985 ;
  END
END gc2t_85c_array8

END LIBRARY
