VERSION 5.8 ;

MACRO pfal_buf
  CLASS CORE ;
  SIZE 5.28 6.72 ;
END pfal_buf

END LIBRARY
