# written by python -m edtile.views.lef --gds build/gds --out build/lef pfal_buf
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_buf 0 0 ;
  SIZE 5.28 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.665 1.5 1.955 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.68 1.665 4.5 1.955 ;
    END
  END A_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 1.21 0.5 5.315 ;
        RECT 4.68 1.21 4.84 5.605 ;
        RECT 2.51 4.57 2.67 5.315 ;
        RECT 0.34 5.315 4.68 5.605 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.17 0.77 1.84 0.93 ;
        RECT 1.17 0.93 1.33 1.47 ;
        RECT 1.68 0.93 1.84 4.83 ;
        RECT 1.84 1.665 3.13 1.955 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.34 0.77 4.01 0.93 ;
        RECT 3.34 0.93 3.5 4.83 ;
        RECT 3.85 0.93 4.01 1.47 ;
        RECT 2.05 2.145 3.34 2.435 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 5.28 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 5.28 0.24 ;
        RECT 0.27 0.24 5.01 0.55 ;
        RECT 2.51 0.55 2.67 1.47 ;
    END
  END VSS
END pfal_buf

END LIBRARY
