VERSION 5.7 ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator ;
  ORIGIN 0 0 ;
