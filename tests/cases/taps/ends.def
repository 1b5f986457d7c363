VERSION 5.8 ;
DESIGN ends ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 33600 ) ;

ROW row0 pal3v3 0 0 N DO 50 BY 1 STEP 480 0 ;
ROW row1 pal3v3 0 6720 FS DO 50 BY 1 STEP 480 0 ;
ROW row2 pal3v3 0 13440 N DO 50 BY 1 STEP 480 0 ;
ROW row3 pal3v3 0 20160 FS DO 50 BY 1 STEP 480 0 ;
ROW row4 pal3v3 0 26880 N DO 50 BY 1 STEP 480 0 ;

# row0 starts with a fill, row1 ends with a fill, row2 stops short of its end, row3 has no tap,
# row4 starts one site in
COMPONENTS 18 ;
- fill_r0_0 fill + PLACED ( 0 0 ) N ;
- tap_r0_0 tap + FIXED ( 480 0 ) N ;
- a_r0 pfal_and2 + PLACED ( 2400 0 ) N ;
- tap_r0_1 tap + FIXED ( 22080 0 ) N ;
- tap_r1_0 tap + FIXED ( 0 6720 ) FS ;
- a_r1 pfal_and2 + PLACED ( 1920 6720 ) FS ;
- tap_r1_1 tap + FIXED ( 21600 6720 ) FS ;
- fill_r1_0 fill + PLACED ( 23520 6720 ) FS ;
- tap_r2_0 tap + FIXED ( 0 13440 ) N ;
- a_r2 pfal_and2 + PLACED ( 1920 13440 ) N ;
- tap_r2_1 tap + FIXED ( 20160 13440 ) N ;
- fill_r3_0 fill + PLACED ( 0 20160 ) FS ;
- a_r3 pfal_and2 + PLACED ( 480 20160 ) FS ;
- b_r3 pfal_and2 + PLACED ( 7680 20160 ) FS ;
- c_r3 pfal_buf + PLACED ( 14880 20160 ) FS ;
- tap_r4_0 tap + FIXED ( 480 26880 ) N ;
- a_r4 pfal_and2 + PLACED ( 2400 26880 ) N ;
- tap_r4_1 tap + FIXED ( 22080 26880 ) N ;
END COMPONENTS

END DESIGN
