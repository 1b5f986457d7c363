# a fill cell of no width
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0 BY 6.72 ;
  SYMMETRY X Y ;
  SITE pal3v3 ;
END fill

END LIBRARY
