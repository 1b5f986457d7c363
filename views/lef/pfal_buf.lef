# written by python -m edtile.views.lef --gds build/gds --out build/lef pfal_buf
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_buf 0 0 ;
  SIZE 4.32 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.535 0.955 1.825 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.295 1.535 3.705 1.825 ;
    END
  END A_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.94 0.335 5.315 ;
        RECT 3.885 0.94 4.045 5.605 ;
        RECT 2.095 4.57 2.255 5.315 ;
        RECT 0.175 5.315 3.885 5.605 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.46 1.295 2.665 ;
        RECT 1.295 2.375 2.735 2.665 ;
        RECT 1.265 2.665 1.425 4.83 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.955 0.46 3.115 3.215 ;
        RECT 1.615 3.215 3.115 3.505 ;
        RECT 2.925 3.505 3.085 4.83 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.48 4.32 6.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 4.32 0.24 ;
        RECT 2.095 0.24 2.255 0.82 ;
    END
  END VSS
END pfal_buf

END LIBRARY
