# written by python -m edtile.views.lef --gds build/gds --out build/lef spare_pfal_and2
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spare_pfal_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spare_pfal_and2 0 0 ;
  SIZE 11.52 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.665 3.28 1.955 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.51 1.665 11.43 1.955 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 2.145 3.28 2.435 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.17 2.145 9.99 2.435 ;
    END
  END B_N
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 1.21 0.5 5.315 ;
        RECT 10.17 1.21 10.33 5.605 ;
        RECT 3.46 1.885 3.62 5.315 ;
        RECT 4.8 1.98 4.96 5.315 ;
        RECT 0.34 5.315 10.17 5.605 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 0.77 7.17 0.93 ;
        RECT 7.17 0.77 7.33 1.665 ;
        RECT 1.92 0.93 2.08 1.47 ;
        RECT 3.97 0.93 4.13 2.24 ;
        RECT 5.215 0.93 5.375 1.72 ;
        RECT 7.17 1.665 8.63 1.955 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.83 0.77 11 0.93 ;
        RECT 11 0.77 11.16 1.47 ;
        RECT 8.83 0.93 8.99 3.065 ;
        RECT 9.34 0.93 9.5 1.47 ;
        RECT 5.63 1.98 5.79 2.775 ;
        RECT 5.58 2.775 8.83 3.065 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 11.52 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 11.52 0.24 ;
        RECT 0.27 0.24 11.25 0.55 ;
        RECT 8 0.55 8.16 1.47 ;
    END
  END VSS
END spare_pfal_and2

END LIBRARY
