# made by: python3 -m estuary.lef ISO_AND_X1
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.117 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.35 1.57 1.785 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.169 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 5.705 1.09 6.055 ;
    END
  END ISO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 4.36 2.025 6.65 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.41 2.92 0.62 3.56 ;
        RECT 0.92 4 1.13 4.96 ;
        RECT 1.43 2.92 1.64 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0 7.34 2.4 7.78 ;
        RECT 0.41 0.22 0.62 1.07 ;
        RECT 0.92 6.39 1.13 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 1.25 0.645 1.6 ;
      RECT 0.41 4.36 0.62 6.65 ;
      RECT 0.92 0.91 1.43 1.17 ;
      RECT 0.92 1.17 1.13 3.195 ;
      RECT 1.31 5.705 1.57 6.055 ;
      RECT 1.43 0.735 1.64 1.17 ;
    LAYER Metal2 ;
      RECT 0.415 1.28 0.615 4.805 ;
      RECT 0.925 2.905 1.125 5.325 ;
      RECT 0.925 5.325 1.54 5.525 ;
      RECT 1.34 5.525 1.54 6.025 ;
  END
END ISO_AND_X1

END LIBRARY
