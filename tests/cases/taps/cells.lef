VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# outlines only, as the tap check reads them
MACRO tap
  CLASS CORE ;
  ORIGIN 0 0 ;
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
END tap

MACRO fill
  CLASS CORE ;
  SIZE 0.48 BY 6.72 ;
  SITE pal3v3 ;
END fill

MACRO pfal_and2
  CLASS CORE ;
  SIZE 7.2 BY 6.72 ;
  SITE pal3v3 ;
END pfal_and2

MACRO pfal_buf
  CLASS CORE ;
  SIZE 5.28 BY 6.72 ;
  SITE pal3v3 ;
END pfal_buf

END LIBRARY
