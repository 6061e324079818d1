VERSION 5.7 ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator ;
  ORIGIN 0 0 ;
  SIZE 20.5 BY 30 ;
END comparator
END LIBRARY
