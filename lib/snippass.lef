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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.435 2.015 1.695 2.175 ;
        RECT 1.485 2.175 1.645 2.55 ;
        RECT 1.645 2.39 2.205 2.55 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.69 0.55 1.95 1.05 ;
        RECT 1.74 1.05 1.9 1.8 ;
        RECT 0.565 1.59 0.725 1.64 ;
        RECT 0.565 1.64 0.725 1.85 ;
        RECT 0.725 1.64 1.74 1.8 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.35 0.55 5.07 0.71 ;
        RECT 4.91 0.71 5.07 1.05 ;
        RECT 4.655 0.89 4.91 1.05 ;
        RECT 4.655 1.05 4.815 2.39 ;
        RECT 4.35 2.39 4.815 2.55 ;
        RECT 4.35 2.55 4.61 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 3.84 2.39 4.1 3.23 ;
        RECT 0.67 3.07 0.93 3.23 ;
        RECT 1.18 3.07 1.44 3.23 ;
        RECT 2.78 3.07 3.04 3.23 ;
        RECT 0.72 3.23 0.88 3.56 ;
        RECT 1.23 3.23 1.39 3.56 ;
        RECT 2.83 3.23 2.99 3.56 ;
        RECT 3.89 3.23 4.05 3.56 ;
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
        RECT 2.83 0.22 2.99 0.55 ;
        RECT 3.89 0.22 4.05 0.55 ;
        RECT 0.16 0.55 0.42 0.71 ;
        RECT 2.78 0.55 3.04 0.71 ;
        RECT 3.84 0.55 4.1 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.67 0.55 0.93 0.71 ;
      RECT 1.18 0.55 1.44 1.05 ;
      RECT 2.2 0.55 2.46 0.71 ;
      RECT 3.33 0.55 3.59 0.89 ;
      RECT 0.72 0.71 0.88 1.05 ;
      RECT 2.25 0.71 2.41 1.99 ;
      RECT 0.21 0.89 0.72 1.05 ;
      RECT 3.105 0.89 4.145 1.05 ;
      RECT 4.145 0.89 4.305 2.015 ;
      RECT 0.21 1.05 0.37 3.07 ;
      RECT 1.23 1.05 1.39 1.24 ;
      RECT 3.105 1.05 3.265 1.64 ;
      RECT 1.165 1.24 1.455 1.45 ;
      RECT 3.57 1.24 3.86 1.45 ;
      RECT 3.635 1.45 3.795 1.64 ;
      RECT 2.64 1.59 2.8 1.64 ;
      RECT 4.305 1.59 4.405 1.85 ;
      RECT 2.64 1.64 2.8 1.85 ;
      RECT 2.8 1.64 3.265 1.8 ;
      RECT 3.585 1.64 3.845 1.8 ;
      RECT 0.91 1.99 1.2 2.2 ;
      RECT 2.185 1.99 2.475 2.2 ;
      RECT 3.38 2.015 4.305 2.175 ;
      RECT 3.38 2.175 3.54 3.07 ;
      RECT 0.975 2.2 1.135 2.39 ;
      RECT 3.005 2.34 3.165 2.6 ;
      RECT 0.925 2.39 1.185 2.55 ;
      RECT 2.54 2.39 3.005 2.55 ;
      RECT 0.975 2.55 1.135 2.89 ;
      RECT 2.54 2.55 2.7 2.73 ;
      RECT 1.135 2.73 1.74 2.89 ;
      RECT 1.74 2.73 1.9 3.07 ;
      RECT 2.25 2.73 2.41 3.07 ;
      RECT 2.41 2.73 2.7 2.89 ;
      RECT 0.16 3.07 0.42 3.23 ;
      RECT 1.69 3.07 1.95 3.23 ;
      RECT 2.2 3.07 2.46 3.23 ;
      RECT 3.33 3.07 3.59 3.23 ;
    LAYER Via1 ;
      RECT 1.215 1.25 1.405 1.44 ;
      RECT 3.62 1.25 3.81 1.44 ;
      RECT 0.96 2 1.15 2.19 ;
      RECT 2.235 2 2.425 2.19 ;
    LAYER Metal2 ;
      RECT 1.165 1.245 3.86 1.445 ;
      RECT 0.91 1.995 2.475 2.195 ;
  END
END leap_xnor2_1

MACRO leap_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN leap_xor2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.945 1.625 2.205 1.785 ;
        RECT 1.995 1.785 2.155 1.965 ;
        RECT 0.91 1.965 1.2 2.175 ;
        RECT 1.93 1.965 2.22 2.175 ;
        RECT 0.975 2.175 1.135 2.36 ;
        RECT 0.925 2.36 1.185 2.52 ;
      LAYER Via1 ;
        RECT 0.96 1.975 1.15 2.165 ;
        RECT 1.98 1.975 2.17 2.165 ;
      LAYER Metal2 ;
        RECT 0.91 1.97 2.22 2.17 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.71 0.55 2.97 1.05 ;
        RECT 2.97 0.89 3.21 1.05 ;
        RECT 3.05 1.05 3.21 1.23 ;
        RECT 0.91 1.23 1.2 1.44 ;
        RECT 2.985 1.23 3.275 1.44 ;
        RECT 0.975 1.44 1.135 1.625 ;
        RECT 0.925 1.625 1.185 1.785 ;
      LAYER Via1 ;
        RECT 0.96 1.24 1.15 1.43 ;
        RECT 3.035 1.24 3.225 1.43 ;
      LAYER Metal2 ;
        RECT 0.91 1.235 3.275 1.435 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.35 0.55 4.61 0.71 ;
        RECT 4.4 0.71 4.56 0.89 ;
        RECT 4.4 0.89 4.655 1.05 ;
        RECT 4.655 0.89 4.815 1.255 ;
        RECT 4.4 1.255 4.815 1.415 ;
        RECT 4.4 1.415 4.56 1.785 ;
        RECT 4.145 1.625 4.4 1.785 ;
        RECT 4.145 1.785 4.305 2.36 ;
        RECT 4.145 2.36 4.4 2.52 ;
        RECT 4.4 2.36 4.56 2.73 ;
        RECT 4.35 2.73 4.61 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 4.86 2.73 5.12 3.23 ;
        RECT 1.18 3.07 1.44 3.23 ;
        RECT 3.29 3.07 3.55 3.23 ;
        RECT 1.23 3.23 1.39 3.56 ;
        RECT 3.34 3.23 3.5 3.56 ;
        RECT 4.91 3.23 5.07 3.56 ;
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
        RECT 1.23 0.22 1.39 0.55 ;
        RECT 3.34 0.22 3.5 0.55 ;
        RECT 4.91 0.22 5.07 0.55 ;
        RECT 1.18 0.55 1.44 0.71 ;
        RECT 3.29 0.55 3.55 0.71 ;
        RECT 4.86 0.55 5.12 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.465 0.55 0.93 0.71 ;
      RECT 1.69 0.55 1.95 0.71 ;
      RECT 2.2 0.55 2.46 1.05 ;
      RECT 3.84 0.55 4.1 0.71 ;
      RECT 0.465 0.71 0.625 1.255 ;
      RECT 1.74 0.71 1.9 1.05 ;
      RECT 3.89 0.71 4.05 0.89 ;
      RECT 1.485 0.89 1.74 1.05 ;
      RECT 3.615 0.89 3.775 1.6 ;
      RECT 3.775 0.89 4.05 1.05 ;
      RECT 1.485 1.05 1.645 2.36 ;
      RECT 2.25 1.05 2.41 1.255 ;
      RECT 0.21 1.255 0.625 1.415 ;
      RECT 2.25 1.255 2.665 1.415 ;
      RECT 0.21 1.415 0.37 3.07 ;
      RECT 2.505 1.415 2.665 2.15 ;
      RECT 3.55 1.6 3.84 1.81 ;
      RECT 4.845 1.6 5.135 1.81 ;
      RECT 3 1.625 3.55 1.785 ;
      RECT 4.91 1.81 5.07 2.335 ;
      RECT 2.665 1.99 3.825 2.15 ;
      RECT 4.605 1.99 4.91 2.15 ;
      RECT 3.05 2.15 3.21 2.89 ;
      RECT 3.55 2.335 3.84 2.545 ;
      RECT 4.845 2.335 5.135 2.545 ;
      RECT 1.485 2.36 1.74 2.52 ;
      RECT 1.74 2.36 1.9 3.07 ;
      RECT 2.25 2.36 2.715 2.52 ;
      RECT 2.25 2.52 2.41 3.045 ;
      RECT 3.615 2.545 3.775 2.89 ;
      RECT 2.76 2.73 3.05 2.89 ;
      RECT 3.775 2.73 4.05 2.89 ;
      RECT 2.76 2.89 2.92 3.07 ;
      RECT 3.89 2.89 4.05 3.07 ;
      RECT 0.655 3.045 0.945 3.255 ;
      RECT 2.185 3.045 2.475 3.255 ;
      RECT 0.21 3.07 0.655 3.23 ;
      RECT 1.69 3.07 1.95 3.23 ;
      RECT 2.71 3.07 2.97 3.23 ;
      RECT 3.84 3.07 4.1 3.23 ;
    LAYER Via1 ;
      RECT 3.6 1.61 3.79 1.8 ;
      RECT 4.895 1.61 5.085 1.8 ;
      RECT 3.6 2.345 3.79 2.535 ;
      RECT 4.895 2.345 5.085 2.535 ;
      RECT 0.705 3.055 0.895 3.245 ;
      RECT 2.235 3.055 2.425 3.245 ;
    LAYER Metal2 ;
      RECT 3.55 1.605 5.135 1.805 ;
      RECT 3.55 2.34 5.135 2.54 ;
      RECT 0.655 3.05 2.475 3.25 ;
  END
END leap_xor2_1

END LIBRARY
