# written by python -m edtile.views.lef --gds build/gds --out build/lef fill
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill 0 0 ;
  SIZE 0.48 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 0.48 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VSS
END fill

END LIBRARY
