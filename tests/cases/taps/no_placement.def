VERSION 5.8 ;
DESIGN no_placement ;
UNITS DISTANCE MICRONS 1000 ;

ROW row0 pal3v3 0 0 N DO 10 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
- tap_r0_0 tap + FIXED ( 0 0 ) N ;
- tap_r0_1 tap ;
END COMPONENTS

END DESIGN
