# written by python -m edtile.views.lef --gds build/gds --out build/lef tie
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie 0 0 ;
  SIZE 7.2 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.535 2.8 1.825 ;
        RECT 2.8 1.535 2.96 2.58 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.56 0.335 3.2 ;
        RECT 0.335 2.91 3.44 3.2 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.63 2.32 3.79 6.48 ;
        RECT 4.17 2.44 4.33 6.48 ;
        RECT 0 6.48 7.2 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 7.2 0.24 ;
        RECT 1.005 0.24 1.165 0.82 ;
    END
  END VSS
END tie

END LIBRARY
