# test case: a stand-in for pfal_mux2, the LEF of pfal_and2 renamed, widened to 11.04 um and given S and S_N
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_mux2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_mux2 0 0 ;
  SIZE 11.04 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.665 2.25 1.955 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.77 1.665 7.11 1.955 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 2.145 2.25 2.435 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.43 2.145 5.25 2.435 ;
    END
  END B_N
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.68 1.665 8.64 1.955 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.68 2.145 8.64 2.435 ;
    END
  END S_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 1.21 0.5 5.315 ;
        RECT 5.43 1.21 5.59 5.605 ;
        RECT 3.26 4.57 3.42 5.315 ;
        RECT 0.34 5.315 5.43 5.605 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 0.77 2.59 0.93 ;
        RECT 1.92 0.93 2.08 1.47 ;
        RECT 2.43 0.93 2.59 4.83 ;
        RECT 2.59 1.665 3.88 1.955 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.09 0.77 6.26 0.93 ;
        RECT 6.26 0.77 6.42 1.47 ;
        RECT 4.09 0.93 4.25 4.83 ;
        RECT 4.6 0.93 4.76 1.47 ;
        RECT 2.8 2.145 4.09 2.435 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 11.04 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 11.04 0.24 ;
        RECT 0.27 0.24 6.93 0.55 ;
        RECT 3.26 0.55 3.42 1.47 ;
    END
  END VSS
END pfal_mux2

END LIBRARY
