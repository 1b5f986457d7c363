VERSION 5.8 ;
DESIGN orients ;
UNITS DISTANCE MICRONS 1000 ;

# one pfal_buf in each of the eight orientations
COMPONENTS 8 ;
- buf_N pfal_buf + PLACED ( 0 0 ) N ;
- buf_S pfal_buf + PLACED ( 10080 480 ) S ;
- buf_E pfal_buf + PLACED ( 20160 960 ) E ;
- buf_W pfal_buf + PLACED ( 30240 1440 ) W ;
- buf_FN pfal_buf + PLACED ( 40320 1920 ) FN ;
- buf_FS pfal_buf + PLACED ( 50400 2400 ) FS ;
- buf_FE pfal_buf + PLACED ( 60480 2880 ) FE ;
- buf_FW pfal_buf + PLACED ( 70560 3360 ) FW ;
END COMPONENTS

END DESIGN
