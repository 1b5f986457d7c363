# tie.lef with a SIZE that lacks BY, for the Liberty tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie 0 0 ;
  SIZE 7.2 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.7 1.535 2.8 1.825 ;
        RECT 2.8 1.535 2.96 2.58 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 0.56 0.5 3.2 ;
        RECT 0.5 2.91 3.43 3.2 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.63 2.32 3.79 6.48 ;
        RECT 4.165 2.445 4.325 6.48 ;
        RECT 0 6.48 7.2 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 7.2 0.24 ;
        RECT 1.17 0.24 1.33 0.82 ;
    END
  END VSS
END tie

END LIBRARY
