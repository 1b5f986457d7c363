VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE pal3v3
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END pal3v3

MACRO demo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN demo 0 0 ;
  SIZE 0.96 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 0.96 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END demo

END LIBRARY
