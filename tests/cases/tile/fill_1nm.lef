# a fill cell 1 nm wide
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.001 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
END fill

END LIBRARY
