VERSION 5.8 ;
DESIGN no_row ;
UNITS DISTANCE MICRONS 1000 ;


COMPONENTS 2 ;
- tap_r0_0 tap + FIXED ( 0 0 ) N ;
- tap_r0_1 tap + FIXED ( 2880 0 ) N ;
END COMPONENTS

END DESIGN
