VERSION 5.7 ;
MACRO other
  CLASS BLOCK ;
  FOREIGN comparator ;
  ORIGIN 0 0 ;
  SIZE 20.5 BY 30 ;
END other
END LIBRARY
