this file holds no DEF statement ;
