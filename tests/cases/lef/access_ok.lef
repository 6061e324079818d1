# Pin access, both pins just reachable: a (met2, 0.14 wide) reaches the bottom boundary over the met2 minimum width 0.14 um; b (met1) is open from met2 over 0.32 x 0.26 um (met2 obstruction from x = 4.46, grown by the met2 spacing 0.14 to 4.32), the M1M2_PR_M via footprint.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.000 0.000 1.140 2.000 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 4.000 4.000 5.000 4.260 ;
    END
  END b
  OBS
      LAYER met1 ;
        RECT 0.500 5.000 9.500 9.500 ;
        RECT 5.280 3.000 9.500 4.900 ;
      LAYER met2 ;
        RECT 1.420 0.500 3.500 9.500 ;
        RECT 4.460 3.000 9.500 9.500 ;
  END
END comparator
END LIBRARY
