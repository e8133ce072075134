VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_buf_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE rg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.6 0.835 1.76 ;
        RECT 0.575 1.575 0.865 1.785 ;
        RECT 0.575 1.6 0.865 1.76 ;
        RECT 1.055 1.575 1.345 1.785 ;
        RECT 0.865 1.6 1.345 1.76 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 0.71 1.705 0.97 ;
        RECT 1.545 2.41 1.705 3.35 ;
        RECT 1.545 0.84 1.705 2.54 ;
        RECT 1.535 0.735 1.825 0.945 ;
        RECT 1.545 0.735 1.705 0.945 ;
        RECT 1.535 2.415 1.825 2.625 ;
        RECT 1.545 2.415 1.705 2.625 ;
    END
  END X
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
      RECT 0.215 0.54 0.375 0.84 ;
      RECT 0.215 2.54 0.375 3.29 ;
      RECT 0.88 0 1.04 0.8 ;
      RECT 0.88 3.03 1.04 3.78 ;
      RECT 0.15 1.995 1.36 2.205 ;
      RECT 0.215 0.84 0.375 2.1 ;
      RECT 0.215 2.1 0.375 2.54 ;
      RECT 1.085 2.02 1.345 2.18 ;
  END
END rg_buf_1

END LIBRARY
