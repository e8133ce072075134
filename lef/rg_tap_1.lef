VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN rg_tap_1 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE rg_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 0.96 3.88 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 2.33 0.56 3.27 ;
      RECT 0.375 2.655 0.585 2.945 ;
      RECT 0.4 0.37 0.56 0.97 ;
      RECT 0.4 0 0.56 0.97 ;
    LAYER Metal2 ;
      RECT 0.38 2.655 0.58 2.945 ;
      RECT 0.38 2.8 0.58 3.78 ;
      RECT 0.38 3.635 0.58 3.925 ;
    LAYER Metal3 ;
      RECT 0.335 3.68 0.625 3.88 ;
  END
END rg_tap_1

END LIBRARY
