VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 13440 ) ;
ROW row0 pal3v3 0 0 N DO 6 BY 1 STEP 480 0 ;
ROW row1 pal3v3 0 6720 FS DO 6 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
- south demo + FIXED ( 0 0 ) N ;
- north demo + FIXED ( 960 6720 ) FS ;
- north2 demo + FIXED ( 1920 6720 ) FS ;
END COMPONENTS
END DESIGN
