# written by python -m edtile.views.lef --gds build/gds --out build/lef tap
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 1.92 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 5.315 1.305 5.605 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 1.92 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
        RECT 0.27 0.24 1.65 0.55 ;
    END
  END VSS
END tap

END LIBRARY
