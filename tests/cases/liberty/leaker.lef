# leaker: rails only, for the leakage cross-check
VERSION 5.8 ;

MACRO leaker
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 6.72 ;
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
END leaker

END LIBRARY
