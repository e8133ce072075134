VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_tie_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_tie_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE rg_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 2.41 1.705 3.35 ;
        RECT 0.56 1.575 1.77 1.785 ;
        RECT 0.575 1.6 0.835 1.76 ;
        RECT 1.545 1.68 1.705 2.54 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.71 0.375 0.97 ;
        RECT 0.15 1.995 1.36 2.205 ;
        RECT 0.215 0.84 0.375 2.1 ;
        RECT 1.085 2.02 1.345 2.18 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 1.92 3.88 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.88 0 1.04 0.63 ;
      RECT 0.88 2.75 1.04 3.78 ;
  END
END rg_tie_1

END LIBRARY
