VERSION 5.8 ;

SITE pal3v3
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END pal3v3

END LIBRARY
