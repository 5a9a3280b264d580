# LSDN_X1 outline for the comparison tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSDN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSDN_X1 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
END LSDN_X1

END LIBRARY
