VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE rg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 1.6 0.925 1.76 ;
        RECT 1.095 1.535 1.305 1.825 ;
        RECT 0.925 1.6 1.305 1.76 ;
        RECT 1.055 1.155 1.345 1.365 ;
        RECT 1.095 1.155 1.305 1.535 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 0.71 0.465 0.97 ;
        RECT 0.305 2.41 0.465 3.35 ;
        RECT 0.305 0.84 0.465 2.54 ;
        RECT 0.135 2.375 0.345 2.665 ;
        RECT 0.135 2.375 0.345 2.54 ;
        RECT 0.135 0.695 0.345 0.985 ;
        RECT 0.135 0.71 0.345 0.97 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 1.44 3.88 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.97 0 1.13 0.63 ;
      RECT 0.97 2.75 1.13 3.78 ;
  END
END rg_inv_1

END LIBRARY
