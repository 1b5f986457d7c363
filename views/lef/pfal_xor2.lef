# written by python -m edtile.views.lef --gds build/gds --out build/lef pfal_xor2
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_xor2 0 0 ;
  SIZE 10.56 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.705 2.615 9.695 2.905 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.035 3.085 7.365 3.375 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.285 3.555 8.945 3.845 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 4.025 8.115 4.315 ;
    END
  END B_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 1.21 0.5 5.315 ;
        RECT 9.9 1.21 10.06 5.605 ;
        RECT 3.64 4.495 3.8 5.315 ;
        RECT 6.6 4.495 6.76 5.315 ;
        RECT 5.12 5.015 5.28 5.315 ;
        RECT 0.34 5.315 9.9 5.605 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 0.77 4.15 0.93 ;
        RECT 4.15 0.77 4.31 1.665 ;
        RECT 1.92 0.93 2.08 1.47 ;
        RECT 4.15 1.665 5.74 1.955 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.09 0.77 8.32 0.93 ;
        RECT 8.32 0.77 8.48 1.47 ;
        RECT 6.09 0.93 6.25 2.435 ;
        RECT 4.66 2.145 6.09 2.435 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 10.56 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 10.56 0.24 ;
        RECT 0.27 0.24 10.29 0.55 ;
        RECT 5.12 0.55 5.28 1.47 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.64 1.21 3.8 1.94 ;
      RECT 6.6 1.21 6.76 1.94 ;
      RECT 4.15 4.495 4.31 5.13 ;
      RECT 6.09 4.495 6.25 5.13 ;
  END
END pfal_xor2

END LIBRARY
