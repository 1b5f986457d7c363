# a tap cell 0.4 nm wide, which the tiler rounds to 0 nm
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.0004 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
END tap

END LIBRARY
