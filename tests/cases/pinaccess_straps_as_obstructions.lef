# sdmlp_and2_1 as the first routed block saw it, with every Metal2 strap listed as an obstruction.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sdmlp_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sdmlp_and2_1 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.745 2.07 3.055 2.37 ;
        RECT 2.6 2.685 3.2 2.895 ;
        RECT 2.745 2.07 3.055 2.37 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.295 2.07 5.605 2.37 ;
        RECT 5.15 2.685 5.75 2.895 ;
        RECT 5.295 2.07 5.605 2.37 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.765 2.07 4.075 2.37 ;
        RECT 3.025 0.495 9.205 0.705 ;
        RECT 3.025 0.495 3.285 0.705 ;
        RECT 3.765 2.07 4.075 2.37 ;
        RECT 5.065 0.495 5.325 0.705 ;
        RECT 7.415 0.495 7.675 0.705 ;
        RECT 8.945 0.495 9.205 0.705 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.275 2.07 4.585 2.37 ;
        RECT 3.535 0.885 8.695 1.095 ;
        RECT 3.535 0.885 3.795 1.095 ;
        RECT 4.275 2.07 4.585 2.37 ;
        RECT 4.555 0.885 4.815 1.095 ;
        RECT 7.925 0.885 8.185 1.095 ;
        RECT 8.435 0.885 8.695 1.095 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.705 0.49 11.015 0.79 ;
        RECT 10.705 2.16 11.015 2.46 ;
        RECT 10.56 3.075 11.16 3.285 ;
        RECT 10.705 0.49 11.015 0.79 ;
        RECT 10.705 2.16 11.015 2.46 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.215 0.49 11.525 0.79 ;
        RECT 11.215 2.16 11.525 2.46 ;
        RECT 11.07 2.685 11.67 2.895 ;
        RECT 11.215 0.49 11.525 0.79 ;
        RECT 11.215 2.16 11.525 2.46 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 10.195 2.16 10.505 2.46 ;
        RECT 11.725 2.16 12.035 2.46 ;
        RECT 0 3.56 12.96 4 ;
        RECT 10.205 3.47 10.495 3.78 ;
        RECT 10.195 2.16 10.505 2.46 ;
        RECT 11.735 3.47 12.025 3.78 ;
        RECT 11.725 2.16 12.035 2.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.185 2.07 2.495 2.37 ;
        RECT 2.26 0 2.42 2.35 ;
        RECT 8.155 2.16 8.465 2.46 ;
        RECT 10.195 0.49 10.505 0.79 ;
        RECT 11.725 0.49 12.035 0.79 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 8.165 0 8.455 0.31 ;
        RECT 8.155 2.16 8.465 2.46 ;
        RECT 10.27 0 10.43 0.77 ;
        RECT 11.8 0 11.96 0.77 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.255 2.07 3.565 2.37 ;
        RECT 4.785 2.07 5.095 2.37 ;
        RECT 7.135 2.16 7.445 2.46 ;
        RECT 9.175 2.16 9.485 2.46 ;
        RECT 9.685 0.49 9.995 0.79 ;
        RECT 9.685 2.16 9.995 2.46 ;
        RECT 12.235 0.49 12.545 0.79 ;
        RECT 12.235 2.16 12.545 2.46 ;
        RECT 3.265 1.275 10.225 1.485 ;
        RECT 3.255 2.07 3.565 2.37 ;
        RECT 7.135 2.16 7.445 2.46 ;
        RECT 9.965 1.275 10.225 1.485 ;
        RECT 4.795 1.665 12.265 1.875 ;
        RECT 4.785 2.07 5.095 2.37 ;
        RECT 9.175 2.16 9.485 2.46 ;
        RECT 12.005 1.665 12.265 1.875 ;
        RECT 9.695 2.685 10.735 2.895 ;
        RECT 9.685 0.49 9.995 0.79 ;
        RECT 9.685 2.16 9.995 2.46 ;
        RECT 10.475 2.685 10.735 2.895 ;
        RECT 11.495 3.075 12.535 3.285 ;
        RECT 11.495 3.075 11.755 3.285 ;
        RECT 12.235 0.49 12.545 0.79 ;
        RECT 12.235 2.16 12.545 2.46 ;
      LAYER Metal2 ;
        RECT 8.165 0.105 8.455 0.35 ;
        RECT 8.21 0.105 8.41 2.455 ;
        RECT 10.205 3.43 10.495 3.675 ;
        RECT 10.25 2.165 10.45 3.675 ;
        RECT 11.735 3.43 12.025 3.675 ;
        RECT 11.78 2.165 11.98 3.675 ;
        RECT 3.82 0.455 4.02 2.365 ;
        RECT 3.31 1.235 3.51 2.365 ;
        RECT 7.19 1.235 7.39 2.455 ;
        RECT 4.33 0.845 4.53 2.365 ;
        RECT 4.84 1.625 5.04 2.365 ;
        RECT 9.23 1.625 9.43 2.455 ;
        RECT 2.8 2.075 3 2.935 ;
        RECT 5.35 2.075 5.55 2.935 ;
        RECT 9.74 0.495 9.94 2.935 ;
        RECT 9.74 2.165 9.94 2.935 ;
        RECT 10.76 0.495 10.96 3.325 ;
        RECT 10.76 2.165 10.96 3.325 ;
        RECT 11.27 0.495 11.47 2.935 ;
        RECT 11.27 2.165 11.47 2.935 ;
        RECT 12.29 0.495 12.49 3.325 ;
        RECT 12.29 2.165 12.49 3.325 ;
  END
END sdmlp_and2_1

END LIBRARY
