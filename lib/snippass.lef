VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO leap_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN leap_mux2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 0.55 1.505 0.71 ;
        RECT 1.295 0.71 1.455 1.265 ;
        RECT 1.295 1.265 1.965 1.425 ;
        RECT 1.805 1.425 1.965 2.55 ;
        RECT 1.965 2.39 2.525 2.55 ;
        RECT 2.265 2.55 2.525 3.23 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.875 0.55 4.135 1.05 ;
        RECT 3.925 1.05 4.085 1.425 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.55 3.035 1.05 ;
        RECT 2.825 1.05 2.985 1.425 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.76 2.365 3.05 2.39 ;
        RECT 3.31 2.365 3.6 2.575 ;
        RECT 2.76 2.39 3.31 2.55 ;
        RECT 2.76 2.55 3.05 2.575 ;
      LAYER Via1 ;
        RECT 2.81 2.375 3 2.565 ;
        RECT 3.36 2.375 3.55 2.565 ;
      LAYER Metal2 ;
        RECT 2.295 2.37 3.6 2.57 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 3.07 0.445 3.23 ;
        RECT 1.755 3.07 2.015 3.23 ;
        RECT 2.775 3.07 3.035 3.23 ;
        RECT 0.235 3.23 0.395 3.56 ;
        RECT 1.805 3.23 1.965 3.56 ;
        RECT 2.825 3.23 2.985 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.785 0.22 0.945 0.55 ;
        RECT 1.805 0.22 1.965 0.55 ;
        RECT 0.735 0.55 0.995 1.05 ;
        RECT 1.755 0.55 2.015 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.55 0.445 1.05 ;
      RECT 2.265 0.55 2.525 0.71 ;
      RECT 3.325 0.55 3.585 1.05 ;
      RECT 2.315 0.71 2.475 1.64 ;
      RECT 0.235 1.05 0.395 1.265 ;
      RECT 3.375 1.05 3.535 1.615 ;
      RECT 0.235 1.265 0.67 1.425 ;
      RECT 0.51 1.425 0.67 2.015 ;
      RECT 1.23 1.615 1.52 1.825 ;
      RECT 3.31 1.615 3.6 1.825 ;
      RECT 1.09 1.64 1.23 1.8 ;
      RECT 2.315 1.64 2.73 1.8 ;
      RECT 2.57 1.8 2.73 2.175 ;
      RECT 1.295 1.825 1.455 3.07 ;
      RECT 0.235 2.015 0.945 2.175 ;
      RECT 2.73 2.015 3.925 2.175 ;
      RECT 3.925 2.015 4.085 2.73 ;
      RECT 0.235 2.175 0.395 2.39 ;
      RECT 0.785 2.175 0.945 3.07 ;
      RECT 0.945 2.34 1.1 2.6 ;
      RECT 0.235 2.39 0.785 2.55 ;
      RECT 3.875 2.73 4.135 2.89 ;
      RECT 3.925 2.89 4.085 3.23 ;
      RECT 0.735 3.07 0.995 3.23 ;
      RECT 1.245 3.07 1.505 3.23 ;
      RECT 3.325 3.07 3.925 3.23 ;
    LAYER Via1 ;
      RECT 1.28 1.625 1.47 1.815 ;
      RECT 3.36 1.625 3.55 1.815 ;
    LAYER Metal2 ;
      RECT 1.23 1.62 3.6 1.82 ;
  END
END leap_mux2_1

MACRO leap_xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN leap_xnor2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.305 0.55 3.565 0.71 ;
        RECT 3.355 0.71 3.515 0.89 ;
        RECT 3.065 0.89 3.515 1.05 ;
        RECT 3.065 1.05 3.225 2.39 ;
        RECT 2.215 2.39 3.225 2.55 ;
        RECT 2.215 2.55 2.475 3.23 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.69 2.365 1.98 2.575 ;
        RECT 1.45 2.39 1.69 2.55 ;
      LAYER Via1 ;
        RECT 1.74 2.375 1.93 2.565 ;
      LAYER Metal2 ;
        RECT 0.97 2.37 1.98 2.57 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.69 0.525 1.98 0.735 ;
        RECT 1.705 0.735 1.965 1.05 ;
        RECT 1.755 1.05 1.915 1.8 ;
        RECT 0.58 1.59 0.74 1.64 ;
        RECT 0.58 1.64 0.74 1.85 ;
        RECT 0.74 1.64 1.755 1.8 ;
      LAYER Via1 ;
        RECT 1.74 0.535 1.93 0.725 ;
      LAYER Metal2 ;
        RECT 0.46 0.53 1.98 0.73 ;
    END
  END B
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
      RECT 2.265 0.71 2.425 1.05 ;
      RECT 0.225 0.89 0.735 1.05 ;
      RECT 2.425 0.89 2.68 1.05 ;
      RECT 0.225 1.05 0.385 3.07 ;
      RECT 1.245 1.05 1.405 1.24 ;
      RECT 2.52 1.05 2.68 1.265 ;
      RECT 3.865 1.05 4.025 1.265 ;
      RECT 1.18 1.24 1.47 1.45 ;
      RECT 4.35 1.24 4.64 1.45 ;
      RECT 2.265 1.265 2.425 1.64 ;
      RECT 2.425 1.265 2.68 1.425 ;
      RECT 3.61 1.265 4.025 1.425 ;
      RECT 3.61 1.425 3.77 2.015 ;
      RECT 4.415 1.45 4.575 1.8 ;
      RECT 2.265 1.64 2.68 1.8 ;
      RECT 3.77 1.64 3.92 1.8 ;
      RECT 4.19 1.64 4.415 1.8 ;
      RECT 2.52 1.8 2.68 2.175 ;
      RECT 0.99 2.015 1.15 2.39 ;
      RECT 1.15 2.015 2.52 2.175 ;
      RECT 3.61 2.015 4.415 2.175 ;
      RECT 4.415 2.015 4.575 3.07 ;
      RECT 0.735 2.39 0.895 2.89 ;
      RECT 0.895 2.39 1.15 2.55 ;
      RECT 3.56 2.39 4.025 2.55 ;
      RECT 3.865 2.55 4.025 2.89 ;
      RECT 0.895 2.73 1.245 2.89 ;
      RECT 1.245 2.73 1.405 3.07 ;
      RECT 3.355 2.73 3.515 3.07 ;
      RECT 3.515 2.73 3.865 2.89 ;
      RECT 0.175 3.07 0.435 3.23 ;
      RECT 1.195 3.07 1.455 3.23 ;
      RECT 3.305 3.07 3.565 3.23 ;
      RECT 4.365 3.07 4.625 3.23 ;
    LAYER Via1 ;
      RECT 1.23 1.25 1.42 1.44 ;
      RECT 4.4 1.25 4.59 1.44 ;
    LAYER Metal2 ;
      RECT 1.18 1.245 4.64 1.445 ;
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
        RECT 1.285 2.36 1.865 2.52 ;
        RECT 1.865 2.36 2.025 2.73 ;
        RECT 2.31 2.705 2.6 2.915 ;
        RECT 1.865 2.73 2.31 2.89 ;
        RECT 2.325 2.915 2.585 3.23 ;
      LAYER Via1 ;
        RECT 2.36 2.715 2.55 2.905 ;
      LAYER Metal2 ;
        RECT 1.845 2.71 2.6 2.91 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.02 1.205 2.18 1.255 ;
        RECT 1.865 1.255 2.18 1.465 ;
        RECT 1.865 1.465 2.025 1.99 ;
        RECT 1.865 1.99 2.63 2.15 ;
        RECT 2.63 1.99 2.79 2.36 ;
        RECT 2.63 2.36 3.65 2.52 ;
        RECT 3.65 2.36 3.81 2.89 ;
        RECT 3.14 2.52 3.3 2.73 ;
        RECT 3.14 2.73 3.65 2.89 ;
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
        RECT 3.84 1.23 4.06 1.44 ;
        RECT 4.06 1.23 4.065 1.94 ;
        RECT 4.065 1.23 4.13 1.44 ;
        RECT 3.905 1.44 4.06 1.965 ;
        RECT 4.06 1.94 4.22 2.2 ;
        RECT 3.84 1.965 4.06 2.175 ;
      LAYER Via1 ;
        RECT 2.87 1.24 3.06 1.43 ;
        RECT 3.89 1.24 4.08 1.43 ;
        RECT 3.89 1.975 4.08 2.165 ;
      LAYER Metal2 ;
        RECT 2.82 1.235 4.13 1.435 ;
        RECT 3.84 1.97 4.595 2.17 ;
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
      RECT 3.905 0.71 4.065 1.05 ;
      RECT 0.225 0.89 0.775 1.05 ;
      RECT 4.065 0.89 4.575 1.05 ;
      RECT 0.225 1.05 0.385 1.625 ;
      RECT 3.395 1.05 3.555 1.965 ;
      RECT 4.415 1.05 4.575 3.07 ;
      RECT 0.935 1.205 1.09 1.465 ;
      RECT 0.225 1.625 0.385 3.07 ;
      RECT 0.385 1.625 0.935 1.785 ;
      RECT 2.375 1.625 2.74 1.785 ;
      RECT 0.71 1.965 1 2.175 ;
      RECT 3.33 1.965 3.62 2.175 ;
      RECT 0.775 2.175 0.935 2.89 ;
      RECT 0.935 2.73 1.445 2.89 ;
      RECT 1.285 2.89 1.445 3.07 ;
      RECT 0.175 3.07 0.435 3.23 ;
      RECT 1.235 3.07 1.495 3.23 ;
      RECT 2.835 3.07 3.605 3.23 ;
      RECT 4.365 3.07 4.625 3.23 ;
    LAYER Via1 ;
      RECT 0.76 1.975 0.95 2.165 ;
      RECT 3.38 1.975 3.57 2.165 ;
    LAYER Metal2 ;
      RECT 0.71 1.97 3.62 2.17 ;
  END
END leap_xor2_1

END LIBRARY
