# written by python -m edtile.views.lef --gds build/gds --out build/lef pfal_and2
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_and2 0 0 ;
  SIZE 5.76 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.535 1.605 1.825 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.845 1.535 4.185 1.825 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.015 1.605 2.305 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.705 1.535 5.67 1.825 ;
    END
  END B_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.94 0.335 5.315 ;
        RECT 4.365 0.94 4.525 5.605 ;
        RECT 2.645 4.57 2.805 5.315 ;
        RECT 0.175 5.315 4.365 5.605 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.785 0.46 1.945 2.665 ;
        RECT 1.945 2.375 3.285 2.665 ;
        RECT 1.815 2.665 1.975 4.83 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.505 0.46 5.195 0.66 ;
        RECT 5.195 0.46 5.355 1.2 ;
        RECT 3.505 0.66 3.665 3.505 ;
        RECT 2.165 3.215 3.475 3.505 ;
        RECT 3.475 3.215 3.505 4.83 ;
        RECT 3.505 3.505 3.635 4.83 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 5.76 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 5.76 0.24 ;
        RECT 2.645 0.24 2.805 0.82 ;
    END
  END VSS
END pfal_and2

END LIBRARY
