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
        RECT 1.335 0.44 1.545 0.945 ;
        RECT 1.545 0.44 1.815 0.7 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.169 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 5.75 0.61 6.01 ;
    END
  END ISO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.442 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.91 0.585 3.2 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.28 4 0.49 4.96 ;
        RECT 0.885 2.92 1.095 3.56 ;
        RECT 1.995 2.92 2.205 3.56 ;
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
        RECT 0.28 6.39 0.49 7.34 ;
        RECT 0.885 0.22 1.095 1.12 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.62 1.995 1.88 ;
      RECT 0.79 4.36 1 6.65 ;
      RECT 1 5.75 1.42 6.01 ;
      RECT 1.44 1.88 1.65 3.18 ;
      RECT 1.995 0.86 2.205 1.88 ;
  END
END ISO_AND_X1

END LIBRARY
