VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO leap_xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN leap_xnor2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 2.015 2.12 2.175 ;
        RECT 1.5 2.175 1.66 2.39 ;
        RECT 1.35 2.39 1.66 2.55 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 0.55 1.965 1.05 ;
        RECT 1.755 1.05 1.915 1.8 ;
        RECT 0.58 1.59 0.74 1.64 ;
        RECT 0.58 1.64 0.74 1.85 ;
        RECT 0.74 1.64 1.755 1.8 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.305 0.55 3.565 0.71 ;
        RECT 3.355 0.71 3.515 1.05 ;
        RECT 3.065 0.89 3.355 1.05 ;
        RECT 3.065 1.05 3.225 2.39 ;
        RECT 2.215 2.39 2.475 2.73 ;
        RECT 2.775 2.39 2.935 2.89 ;
        RECT 2.935 2.39 3.225 2.55 ;
        RECT 2.215 2.73 2.775 2.89 ;
        RECT 2.215 2.89 2.475 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 3.07 0.945 3.23 ;
        RECT 1.705 3.07 1.965 3.23 ;
        RECT 2.725 3.07 2.985 3.23 ;
        RECT 3.815 3.07 4.075 3.23 ;
        RECT 0.735 3.23 0.895 3.56 ;
        RECT 1.755 3.23 1.915 3.56 ;
        RECT 2.775 3.23 2.935 3.56 ;
        RECT 3.865 3.23 4.025 3.56 ;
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
        RECT 2.775 0.22 2.935 0.55 ;
        RECT 4.415 0.22 4.575 0.55 ;
        RECT 0.175 0.55 0.435 0.71 ;
        RECT 2.725 0.55 2.985 0.71 ;
        RECT 4.365 0.55 4.625 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.55 0.945 0.71 ;
      RECT 1.195 0.55 1.455 1.05 ;
      RECT 2.215 0.55 2.475 0.71 ;
      RECT 3.815 0.55 4.075 1.05 ;
      RECT 0.735 0.71 0.895 1.05 ;
      RECT 2.265 0.71 2.425 1.265 ;
      RECT 0.225 0.89 0.735 1.05 ;
      RECT 0.225 1.05 0.385 3.07 ;
      RECT 1.245 1.05 1.405 1.24 ;
      RECT 3.865 1.05 4.025 1.425 ;
      RECT 1.18 1.24 1.47 1.45 ;
      RECT 4.35 1.24 4.64 1.45 ;
      RECT 2.265 1.265 2.52 1.425 ;
      RECT 2.52 1.265 2.68 1.99 ;
      RECT 3.61 1.265 3.865 1.425 ;
      RECT 3.61 1.425 3.77 1.64 ;
      RECT 4.415 1.45 4.575 1.8 ;
      RECT 3.56 1.64 3.82 1.8 ;
      RECT 4.09 1.64 4.415 1.8 ;
      RECT 3.61 1.8 3.77 2.015 ;
      RECT 0.925 1.99 1.215 2.2 ;
      RECT 2.455 1.99 2.745 2.2 ;
      RECT 3.61 2.015 4.14 2.175 ;
      RECT 4.14 2.015 4.3 2.39 ;
      RECT 0.99 2.2 1.15 2.55 ;
      RECT 0.735 2.39 0.99 2.55 ;
      RECT 3.61 2.39 3.92 2.55 ;
      RECT 4.14 2.39 4.575 2.55 ;
      RECT 0.735 2.55 0.895 2.89 ;
      RECT 3.61 2.55 3.77 2.89 ;
      RECT 4.415 2.55 4.575 3.07 ;
      RECT 0.895 2.73 1.405 2.89 ;
      RECT 3.355 2.73 3.61 2.89 ;
      RECT 1.245 2.89 1.405 3.07 ;
      RECT 3.355 2.89 3.515 3.07 ;
      RECT 0.175 3.07 0.435 3.23 ;
      RECT 1.195 3.07 1.455 3.23 ;
      RECT 3.305 3.07 3.565 3.23 ;
      RECT 4.365 3.07 4.625 3.23 ;
    LAYER Via1 ;
      RECT 1.23 1.25 1.42 1.44 ;
      RECT 4.4 1.25 4.59 1.44 ;
      RECT 0.975 2 1.165 2.19 ;
      RECT 2.505 2 2.695 2.19 ;
    LAYER Metal2 ;
      RECT 1.18 1.245 4.64 1.445 ;
      RECT 0.925 1.995 2.745 2.195 ;
  END
END leap_xnor2_1

MACRO leap_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN leap_xor2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.02 1.205 2.18 1.255 ;
        RECT 1.865 1.255 2.18 1.465 ;
        RECT 1.865 1.465 2.025 2.15 ;
        RECT 2.025 1.99 2.535 2.15 ;
        RECT 2.375 2.15 2.535 2.52 ;
        RECT 2.535 2.36 3.86 2.52 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 0.55 1.495 0.71 ;
        RECT 1.285 0.71 1.445 2.36 ;
        RECT 1.285 2.36 1.865 2.52 ;
        RECT 1.865 2.36 2.025 2.89 ;
        RECT 2.025 2.73 2.585 2.89 ;
        RECT 2.325 2.89 2.585 3.23 ;
    END
  END X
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
      RECT 0.775 0.71 0.935 1.205 ;
      RECT 2.375 0.71 2.535 1.625 ;
      RECT 3.905 0.71 4.065 1.99 ;
      RECT 0.225 0.89 0.775 1.05 ;
      RECT 0.225 1.05 0.385 1.255 ;
      RECT 3.395 1.05 3.555 1.99 ;
      RECT 0.775 1.205 1.09 1.255 ;
      RECT 0.225 1.255 0.93 1.415 ;
      RECT 0.93 1.255 1.09 1.465 ;
      RECT 0.5 1.415 0.66 1.785 ;
      RECT 0.225 1.625 0.5 1.785 ;
      RECT 2.375 1.625 2.74 1.785 ;
      RECT 0.225 1.785 0.385 3.07 ;
      RECT 0.93 1.94 1.09 1.965 ;
      RECT 0.71 1.965 0.935 2.175 ;
      RECT 0.935 1.965 1.09 2.2 ;
      RECT 2.82 1.965 3.11 1.99 ;
      RECT 2.82 1.99 3.11 2.175 ;
      RECT 3.11 1.99 3.555 2.15 ;
      RECT 3.905 1.99 4.16 2.15 ;
      RECT 4.16 1.99 4.32 2.36 ;
      RECT 0.775 2.175 0.935 2.73 ;
      RECT 4.16 2.36 4.575 2.52 ;
      RECT 4.415 2.52 4.575 3.07 ;
      RECT 0.775 2.73 1.285 2.89 ;
      RECT 1.285 2.73 1.445 3.07 ;
      RECT 2.835 2.73 3.3 2.89 ;
      RECT 3.14 2.89 3.3 3.23 ;
      RECT 0.175 3.07 0.435 3.23 ;
      RECT 1.235 3.07 1.495 3.23 ;
      RECT 3.3 3.07 3.605 3.23 ;
      RECT 4.365 3.07 4.625 3.23 ;
    LAYER Via1 ;
      RECT 0.76 1.975 0.95 2.165 ;
      RECT 2.87 1.975 3.06 2.165 ;
    LAYER Metal2 ;
      RECT 0.71 1.97 3.11 2.17 ;
  END
END leap_xor2_1

END LIBRARY
