VERSION 5.8 ;

# the SIZE of pfal_buf is not a number
MACRO pfal_buf
  CLASS CORE ;
  SIZE 5.28 BY six ;
END pfal_buf

END LIBRARY
