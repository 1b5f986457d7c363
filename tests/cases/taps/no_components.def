VERSION 5.8 ;
DESIGN no_components ;
UNITS DISTANCE MICRONS 1000 ;

ROW row0 pal3v3 0 0 N DO 10 BY 1 STEP 480 0 ;

COMPONENTS 0 ;
END COMPONENTS

END DESIGN
