VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN units_4000 ;
UNITS DISTANCE MICRONS 4000 ;

DIEAREA ( 0 0 ) ( 103680 67200 ) ;

ROW row0 pal3v3 15360 6720 N DO 38 BY 1 STEP 1920 0 ;
ROW row1 pal3v3 15360 33600 FS DO 38 BY 1 STEP 1920 0 ;

# clean.def in units of 4000 per um
COMPONENTS 12 ;
- tap_r0_0 tap + FIXED ( 15360 6720 ) N ;
- s1_and pfal_and2 + PLACED ( 23040 6720 ) N ;
- s2_and pfal_and2
  + SOURCE NETLIST
  + PLACED ( 51840 6720 ) N ;
- tap_r0_1 tap + FIXED ( 80640 6720 ) N ;
- tap_r1_0 tap + FIXED ( 15360 33600 ) FS ;
- s3_buf pfal_buf + PLACED ( 23040 33600 ) FS ;
- s4_and pfal_and2 + PLACED ( 44160 33600 ) S ;
- fill_r1_0 fill + PLACED ( 72960 33600 ) FS ;
- fill_r1_1 fill + PLACED ( 74880 33600 ) FS ;
- fill_r1_2 fill + PLACED ( 76800 33600 ) FS ;
- fill_r1_3 fill + PLACED ( 78720 33600 ) FS ;
- tap_r1_1 tap + FIXED ( 80640 33600 ) FS ;
END COMPONENTS

PINS 1 ;
- A + NET A + DIRECTION INPUT + USE SIGNAL
  + LAYER Metal2 ( -400 0 ) ( 400 800 ) + PLACED ( 24000 0 ) N ;
END PINS

SPECIALNETS 1 ;
- PC0 ( * PC ) + USE POWER
  + ROUTED Metal1 1920 + SHAPE STRIPE ( 15360 28560 ) ( 88320 * ) ;
END SPECIALNETS

NETS 1 ;
- A ( PIN A ) ( s1_and A ) ;
END NETS

END DESIGN
