# Pin access: a stops 0.005 um short of the bottom boundary, and at 0.14 um wide it cannot hold the 0.33 x 0.37 um via2 footprint for a route from met3; b as in access_ok.lef.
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
        RECT 1.000 0.005 1.140 2.000 ;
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
