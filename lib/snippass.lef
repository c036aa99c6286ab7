VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
        RECT 0.545 0.4 0.755 3.38 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.665 0.4 3.875 3.38 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 0.4 1.535 3.38 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 3.02 1.145 3.56 ;
        RECT 4.055 3.02 4.265 3.56 ;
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
        RECT 0.155 0.22 0.365 0.76 ;
        RECT 4.055 0.22 4.265 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.715 0.4 1.925 1.565 ;
      RECT 2.105 0.4 2.315 3.38 ;
      RECT 4.835 0.4 5.045 3.38 ;
      RECT 0.935 0.5 1.145 1.625 ;
      RECT 2.495 0.5 2.705 2.035 ;
      RECT 3.275 0.5 3.485 3.28 ;
      RECT 2.885 1.31 3.095 1.74 ;
      RECT 0.155 1.335 0.365 3.28 ;
      RECT 1.715 1.745 1.925 3.28 ;
      RECT 4.445 1.745 4.655 2.19 ;
    LAYER Via1 ;
      RECT 1.725 0.975 1.915 1.165 ;
      RECT 3.675 0.975 3.865 1.165 ;
      RECT 0.165 1.385 0.355 1.575 ;
      RECT 0.945 1.385 1.135 1.575 ;
      RECT 2.895 1.385 3.085 1.575 ;
      RECT 1.725 1.795 1.915 1.985 ;
      RECT 2.505 1.795 2.695 1.985 ;
      RECT 4.455 1.795 4.645 1.985 ;
      RECT 0.555 2.205 0.745 2.395 ;
      RECT 2.115 2.205 2.305 2.395 ;
      RECT 1.335 2.615 1.525 2.805 ;
      RECT 4.845 2.615 5.035 2.805 ;
    LAYER Metal2 ;
      RECT 1.675 0.97 3.915 1.17 ;
      RECT 0.115 1.38 3.135 1.58 ;
      RECT 1.675 1.79 4.695 1.99 ;
      RECT 0.505 2.2 2.355 2.4 ;
      RECT 1.285 2.61 5.085 2.81 ;
  END
END leap_xor2_1

END LIBRARY
