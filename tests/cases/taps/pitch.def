VERSION 5.8 ;
DESIGN pitch ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 13440 ) ;

ROW row0 pal3v3 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW row1 pal3v3 0 6720 FS DO 100 BY 1 STEP 480 0 ;

# taps 30.0 um apart in row0 and 30.48 um in row1, a cell near each tap of the pair
COMPONENTS 10 ;
- tap_r0_0 tap + FIXED ( 0 0 ) N ;
- near_left_r0 pfal_and2 + PLACED ( 1920 0 ) N ;
- near_right_r0 pfal_and2 + PLACED ( 22800 0 ) N ;
- tap_r0_1 tap + FIXED ( 30000 0 ) N ;
- tap_r0_2 tap + FIXED ( 46080 0 ) N ;
- tap_r1_0 tap + FIXED ( 0 6720 ) FS ;
- near_left_r1 pfal_and2 + PLACED ( 1920 6720 ) FS ;
- near_right_r1 pfal_and2 + PLACED ( 23280 6720 ) FS ;
- tap_r1_1 tap + FIXED ( 30480 6720 ) FS ;
- tap_r1_2 tap + FIXED ( 46080 6720 ) FS ;
END COMPONENTS

END DESIGN
