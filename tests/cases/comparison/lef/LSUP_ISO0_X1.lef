# LSUP_ISO0_X1 outline for the comparison tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSUP_ISO0_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSUP_ISO0_X1 0 0 ;
  SIZE 11.52 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
END LSUP_ISO0_X1

END LIBRARY
