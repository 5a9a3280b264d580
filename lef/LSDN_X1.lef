# made by: python3 -m estuary.lef LSDN_X1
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.27 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 0.44 3.97 0.7 ;
        RECT 3.735 0.7 3.945 0.945 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.49 0.81 5.7 1.39 ;
        RECT 5.49 1.39 5.865 1.405 ;
        RECT 5.7 1.115 5.865 1.39 ;
        RECT 5.865 1.13 8 1.39 ;
        RECT 8 1.13 8.21 3.355 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 8.83 2.53 9.04 3.56 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 4.15 4.66 4.36 5.095 ;
        RECT 4.36 4.72 4.895 4.98 ;
      LAYER Metal2 ;
        RECT 3.905 6.1 4.605 6.5 ;
        RECT 4.155 4.705 4.355 6.1 ;
      LAYER Via2 ;
        RECT 3.955 6.205 4.145 6.395 ;
        RECT 4.365 6.205 4.555 6.395 ;
      LAYER Metal3 ;
        RECT 3.755 6.1 4.755 6.5 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 0 7.34 10.08 7.78 ;
        RECT 4.15 0.22 4.36 1.14 ;
        RECT 4.66 0.22 4.87 1.07 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.32 0.88 3.53 3.34 ;
      RECT 3.32 4.22 3.53 4.985 ;
      RECT 3.53 3.08 5.31 3.34 ;
      RECT 3.53 4.22 8.65 4.48 ;
    LAYER Metal2 ;
      RECT 3.325 2.465 3.525 4.985 ;
  END
END LSDN_X1

END LIBRARY
