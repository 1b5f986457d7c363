VERSION 5.8 ;
DESIGN latchup ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 26880 ) ;

ROW row0 pal3v3 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW row1 pal3v3 0 6720 FS DO 100 BY 1 STEP 480 0 ;
ROW row2 pal3v3 0 13440 N DO 100 BY 1 STEP 480 0 ;
ROW row3 pal3v3 0 20160 FS DO 100 BY 1 STEP 480 0 ;

# rows 0 and 1: taps at 0.96 and 47.04 um, cells 20.04 or 19.96 um from the nearer one
# rows 2 and 3: taps 40.08 and 39.92 um apart, a cell across their midpoint
COMPONENTS 16 ;
- tap_r0_0 tap + FIXED ( 0 0 ) N ;
- left_past pfal_and2 + PLACED ( 13800 0 ) N ;
- right_inside pfal_and2 + PLACED ( 27080 0 ) N ;
- tap_r0_1 tap + FIXED ( 46080 0 ) N ;
- tap_r1_0 tap + FIXED ( 0 6720 ) FS ;
- left_inside pfal_and2 + PLACED ( 13720 6720 ) FS ;
- right_past pfal_and2 + PLACED ( 27000 6720 ) FS ;
- tap_r1_1 tap + FIXED ( 46080 6720 ) FS ;
- tap_r2_0 tap + FIXED ( 0 13440 ) N ;
- mid_past pfal_and2 + PLACED ( 17400 13440 ) N ;
- tap_r2_1 tap + FIXED ( 40080 13440 ) N ;
- tap_r2_2 tap + FIXED ( 46080 13440 ) N ;
- tap_r3_0 tap + FIXED ( 0 20160 ) FS ;
- mid_inside pfal_and2 + PLACED ( 17320 20160 ) FS ;
- tap_r3_1 tap + FIXED ( 39920 20160 ) FS ;
- tap_r3_2 tap + FIXED ( 46080 20160 ) FS ;
END COMPONENTS

END DESIGN
