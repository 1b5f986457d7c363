VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vias ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 25920 16800 ) ;

ROW row0 pal3v3 3840 1680 N DO 38 BY 1 STEP 480 0 ;
ROW row1 pal3v3 3840 8400 FS DO 38 BY 1 STEP 480 0 ;

# clean.def with a via of its own on net A, which KLayout places as an instance without a component name
VIAS 1 ;
- via_m1m2 + VIARULE via1Array + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2 + CUTSPACING 220 220
  + ENCLOSURE 50 145 5 50 + ROWCOL 1 2 ;
END VIAS

COMPONENTS 12 ;
- tap_r0_0 tap + FIXED ( 3840 1680 ) N ;
- s1_and pfal_and2 + PLACED ( 5760 1680 ) N ;
- s2_and pfal_and2
  + SOURCE NETLIST
  + PLACED ( 12960 1680 ) N ;
- tap_r0_1 tap + FIXED ( 20160 1680 ) N ;
- tap_r1_0 tap + FIXED ( 3840 8400 ) FS ;
- s3_buf pfal_buf + PLACED ( 5760 8400 ) FS ;
- s4_and pfal_and2 + PLACED ( 11040 8400 ) S ;
- fill_r1_0 fill + PLACED ( 18240 8400 ) FS ;
- fill_r1_1 fill + PLACED ( 18720 8400 ) FS ;
- fill_r1_2 fill + PLACED ( 19200 8400 ) FS ;
- fill_r1_3 fill + PLACED ( 19680 8400 ) FS ;
- tap_r1_1 tap + FIXED ( 20160 8400 ) FS ;
END COMPONENTS

PINS 1 ;
- A + NET A + DIRECTION INPUT + USE SIGNAL
  + LAYER Metal2 ( -100 0 ) ( 100 200 ) + PLACED ( 6000 0 ) N ;
END PINS

SPECIALNETS 1 ;
- PC0 ( * PC ) + USE POWER
  + ROUTED Metal1 480 + SHAPE STRIPE ( 3840 7140 ) ( 22080 * ) ;
END SPECIALNETS

NETS 1 ;
- A ( PIN A ) ( s1_and A )
  + ROUTED Metal2 ( 6000 0 ) ( 6000 2100 ) via_m1m2 ;
END NETS

END DESIGN
