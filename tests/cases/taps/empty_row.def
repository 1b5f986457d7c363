VERSION 5.8 ;
DESIGN empty_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 20160 ) ;

ROW row0 pal3v3 0 0 N DO 50 BY 1 STEP 480 0 ;
ROW row1 pal3v3 0 6720 FS DO 50 BY 1 STEP 480 0 ;
ROW row2 pal3v3 0 13440 N DO 50 BY 1 STEP 480 0 ;

# row1 holds no cell
COMPONENTS 4 ;
- tap_r0_0 tap + FIXED ( 0 0 ) N ;
- tap_r0_1 tap + FIXED ( 22080 0 ) N ;
- tap_r2_0 tap + FIXED ( 0 13440 ) N ;
- tap_r2_1 tap + FIXED ( 22080 13440 ) N ;
END COMPONENTS

END DESIGN
