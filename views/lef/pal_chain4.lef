# written by make block with OpenROAD's write_abstract_lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO pal_chain4
  FOREIGN pal_chain4 0 0 ;
  CLASS BLOCK ;
  SIZE 27.36 BY 57.12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  10.46 0 10.66 0.72 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  12.38 0 12.58 0.72 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  9.5 0 9.7 0.72 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  13.34 0 13.54 0.72 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  8.54 0 8.74 0.72 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  11.42 0 11.62 0.72 ;
    END
  END C_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  15.26 0 15.46 0.72 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  18.14 0 18.34 0.72 ;
    END
  END D_N
  PIN PC0
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT  0 6.99 0.96 7.29 ;
    END
  END PC0
  PIN PC1
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT  0 20.43 1.92 20.73 ;
    END
  END PC1
  PIN PC2
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT  0 33.87 2.88 34.17 ;
    END
  END PC2
  PIN PC3
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT  0 47.31 3.84 47.61 ;
    END
  END PC3
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  7.58 56.4 7.78 57.12 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  9.5 56.4 9.7 57.12 ;
    END
  END Y_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  8.54 56.4 8.74 57.12 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  10.46 56.4 10.66 57.12 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  21.18 56.92 22.02 57.12 ;
        RECT  21.18 0 22.02 0.2 ;
        RECT  21.18 0 22.02 57.12 ;
        RECT  11.58 56.92 12.42 57.12 ;
        RECT  11.58 0 12.42 0.2 ;
        RECT  11.58 0 12.42 57.12 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT  16.38 56.92 17.22 57.12 ;
        RECT  16.38 0 17.22 0.2 ;
        RECT  16.38 0 17.22 57.12 ;
        RECT  6.78 56.92 7.62 57.12 ;
        RECT  6.78 0 7.62 0.2 ;
        RECT  6.78 0 7.62 57.12 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
     RECT  0 0 25.44 57.12 ;
    LAYER Metal2 ;
     RECT  0 0 25.44 57.12 ;
    LAYER Metal3 ;
     RECT  0 0 25.44 57.12 ;
    LAYER Metal4 ;
     RECT  0 0 25.44 57.12 ;
  END
END pal_chain4
END LIBRARY
