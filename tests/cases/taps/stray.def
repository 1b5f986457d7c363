VERSION 5.8 ;
DESIGN stray ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 13440 ) ;

ROW row0 pal3v3 0 0 N DO 50 BY 1 STEP 480 0 ;
ROW row1 pal3v3 0 6720 FS DO 50 BY 1 STEP 480 0 ;

# a1 and a2 overlap by one site, stray_y lies between the rows, stray_orient is N in an FS row and stray_end
# overlaps the last tap of row1
COMPONENTS 9 ;
- tap_r0_0 tap + FIXED ( 0 0 ) N ;
- a1 pfal_and2 + PLACED ( 1920 0 ) N ;
- a2 pfal_and2 + PLACED ( 8640 0 ) N ;
- tap_r0_1 tap + FIXED ( 22080 0 ) N ;
- tap_r1_0 tap + FIXED ( 0 6720 ) FS ;
- tap_r1_1 tap + FIXED ( 22080 6720 ) FS ;
- stray_y pfal_buf + PLACED ( 1920 3000 ) N ;
- stray_orient pfal_buf + PLACED ( 9600 6720 ) N ;
- stray_end pfal_buf + PLACED ( 20160 6720 ) FS ;
END COMPONENTS

END DESIGN
