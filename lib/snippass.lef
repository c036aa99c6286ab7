VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO leap_xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN leap_xnor2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.8 0.55 4.06 0.71 ;
        RECT 3.85 0.71 4.01 1.05 ;
        RECT 3.27 0.89 3.85 1.05 ;
        RECT 3.27 1.05 3.43 2.39 ;
        RECT 2.71 2.39 2.97 3.23 ;
        RECT 2.97 2.39 3.43 2.55 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.64 1.9 1.8 ;
        RECT 1.74 1.8 1.9 2.39 ;
        RECT 1.535 2.39 1.9 2.55 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.69 0.55 1.95 1.05 ;
        RECT 1.74 1.05 1.9 1.425 ;
        RECT 0.975 1.265 1.135 1.64 ;
        RECT 1.135 1.265 1.74 1.425 ;
        RECT 0.72 1.64 0.88 1.965 ;
        RECT 0.88 1.64 1.135 1.8 ;
        RECT 0.565 1.965 0.725 2.225 ;
        RECT 0.725 1.965 0.88 2.175 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 3.07 0.93 3.23 ;
        RECT 1.69 3.07 1.95 3.23 ;
        RECT 3.22 3.07 3.48 3.23 ;
        RECT 4.31 3.07 4.57 3.23 ;
        RECT 0.72 3.23 0.88 3.56 ;
        RECT 1.74 3.23 1.9 3.56 ;
        RECT 3.27 3.23 3.43 3.56 ;
        RECT 4.36 3.23 4.52 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.21 0.22 0.37 0.55 ;
        RECT 3.27 0.22 3.43 0.55 ;
        RECT 4.91 0.22 5.07 0.55 ;
        RECT 0.16 0.55 0.42 0.71 ;
        RECT 3.22 0.55 3.48 0.71 ;
        RECT 4.86 0.55 5.12 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.67 0.55 0.93 0.71 ;
      RECT 1.18 0.55 1.44 0.865 ;
      RECT 2.2 0.55 2.46 0.865 ;
      RECT 2.71 0.55 2.97 0.71 ;
      RECT 4.31 0.55 4.57 1.05 ;
      RECT 0.72 0.71 0.88 1.05 ;
      RECT 2.76 0.71 2.92 2.175 ;
      RECT 1.165 0.865 1.455 1.075 ;
      RECT 2.185 0.865 2.475 1.075 ;
      RECT 0.21 0.89 0.72 1.05 ;
      RECT 0.21 1.05 0.37 3.07 ;
      RECT 4.36 1.05 4.52 1.425 ;
      RECT 2.25 1.075 2.41 1.615 ;
      RECT 4.52 1.265 4.91 1.425 ;
      RECT 4.91 1.265 5.07 1.64 ;
      RECT 4.005 1.59 4.01 3.07 ;
      RECT 4.01 1.59 4.165 1.85 ;
      RECT 2.185 1.615 2.475 1.825 ;
      RECT 3.785 1.615 4.005 1.825 ;
      RECT 4.635 1.64 4.795 2.015 ;
      RECT 4.795 1.64 5.07 1.8 ;
      RECT 3.85 1.825 4.005 3.07 ;
      RECT 2.25 2.015 2.76 2.175 ;
      RECT 4.36 2.015 4.795 2.175 ;
      RECT 2.25 2.175 2.41 3.07 ;
      RECT 4.36 2.175 4.52 2.73 ;
      RECT 4.205 2.34 4.36 2.6 ;
      RECT 0.975 2.39 1.285 2.55 ;
      RECT 0.975 2.55 1.135 2.73 ;
      RECT 0.975 2.73 2.25 2.89 ;
      RECT 4.36 2.73 4.91 2.89 ;
      RECT 4.91 2.73 5.07 3.07 ;
      RECT 0.16 3.07 0.42 3.23 ;
      RECT 2.2 3.07 2.46 3.23 ;
      RECT 3.8 3.07 4.005 3.23 ;
      RECT 4.005 3.07 4.06 3.23 ;
      RECT 4.86 3.07 5.12 3.23 ;
    LAYER Via1 ;
      RECT 1.215 0.875 1.405 1.065 ;
      RECT 2.235 0.875 2.425 1.065 ;
      RECT 2.235 1.625 2.425 1.815 ;
      RECT 3.835 1.625 4.025 1.815 ;
    LAYER Metal2 ;
      RECT 1.165 0.87 2.475 1.07 ;
      RECT 2.185 1.62 4.075 1.82 ;
  END
END leap_xnor2_1

MACRO leap_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN leap_xor2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 0.55 1.495 0.71 ;
        RECT 1.285 0.71 1.445 2.36 ;
        RECT 1.285 2.36 2.375 2.52 ;
        RECT 2.375 2.36 2.535 2.73 ;
        RECT 2.325 2.73 2.585 3.23 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.02 1.205 2.18 1.255 ;
        RECT 1.865 1.255 2.18 1.465 ;
        RECT 1.865 1.465 2.025 2.15 ;
        RECT 2.025 1.99 2.885 2.15 ;
        RECT 2.885 1.99 3.045 2.73 ;
        RECT 3.6 2.36 3.86 2.52 ;
        RECT 3.65 2.52 3.81 2.89 ;
        RECT 2.885 2.73 3.65 2.89 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.835 0.55 3.095 1.05 ;
        RECT 2.885 1.05 3.045 1.23 ;
        RECT 2.82 1.23 3.11 1.44 ;
        RECT 4.35 1.23 4.64 1.44 ;
        RECT 4.415 1.44 4.575 1.625 ;
        RECT 4.365 1.625 4.625 1.785 ;
      LAYER Via1 ;
        RECT 2.87 1.24 3.06 1.43 ;
        RECT 4.4 1.24 4.59 1.43 ;
      LAYER Metal2 ;
        RECT 2.82 1.235 4.64 1.435 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 3.07 0.985 3.23 ;
        RECT 1.815 3.07 2.075 3.23 ;
        RECT 3.855 3.07 4.115 3.23 ;
        RECT 0.775 3.23 0.935 3.56 ;
        RECT 1.865 3.23 2.025 3.56 ;
        RECT 3.905 3.23 4.065 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.225 0.22 0.385 0.55 ;
        RECT 1.865 0.22 2.025 0.55 ;
        RECT 4.415 0.22 4.575 0.55 ;
        RECT 0.175 0.55 0.435 0.71 ;
        RECT 1.815 0.55 2.075 0.71 ;
        RECT 4.365 0.55 4.625 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.725 0.55 0.985 0.71 ;
      RECT 2.325 0.55 2.585 0.71 ;
      RECT 3.345 0.55 3.605 1.05 ;
      RECT 3.855 0.55 4.115 0.71 ;
      RECT 0.775 0.71 0.935 1.625 ;
      RECT 2.375 0.71 2.535 1.625 ;
      RECT 3.905 0.71 4.065 1.99 ;
      RECT 0.225 0.89 0.775 1.05 ;
      RECT 0.225 1.05 0.385 1.23 ;
      RECT 3.395 1.05 3.555 1.965 ;
      RECT 0.935 1.205 1.09 1.465 ;
      RECT 0.16 1.23 0.45 1.44 ;
      RECT 0.71 1.23 0.775 1.44 ;
      RECT 0.225 1.625 0.385 3.07 ;
      RECT 0.385 1.625 0.935 1.785 ;
      RECT 2.375 1.625 2.74 1.785 ;
      RECT 0.71 1.965 1 2.175 ;
      RECT 3.33 1.965 3.62 2.175 ;
      RECT 3.905 1.99 4.415 2.15 ;
      RECT 4.415 1.99 4.575 2.36 ;
      RECT 0.775 2.175 0.935 2.89 ;
      RECT 4.16 2.36 4.32 2.73 ;
      RECT 4.32 2.36 4.575 2.52 ;
      RECT 0.935 2.73 1.445 2.89 ;
      RECT 4.16 2.73 4.575 2.89 ;
      RECT 1.285 2.89 1.445 3.07 ;
      RECT 4.415 2.89 4.575 3.07 ;
      RECT 0.175 3.07 0.435 3.23 ;
      RECT 1.235 3.07 1.495 3.23 ;
      RECT 2.835 3.07 3.605 3.23 ;
      RECT 4.365 3.07 4.625 3.23 ;
    LAYER Via1 ;
      RECT 0.21 1.24 0.4 1.43 ;
      RECT 0.76 1.24 0.95 1.43 ;
      RECT 0.76 1.975 0.95 2.165 ;
      RECT 3.38 1.975 3.57 2.165 ;
    LAYER Metal2 ;
      RECT 0.16 1.235 1 1.435 ;
      RECT 0.71 1.97 3.62 2.17 ;
  END
END leap_xor2_1

END LIBRARY
