# ISO_AND_X1 outline for the comparison tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ISO_AND_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ISO_AND_X1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
END ISO_AND_X1

END LIBRARY
