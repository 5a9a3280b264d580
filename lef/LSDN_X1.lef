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
        RECT 3.395 0.44 3.775 0.7 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.295 0.81 5.505 1.245 ;
        RECT 5.505 0.985 7.805 1.245 ;
        RECT 7.805 0.985 8.015 3.355 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.635 4 ;
        RECT 8.635 2.44 8.845 4.06 ;
        RECT 8.845 3.56 10.08 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.955 4.66 4.165 5.095 ;
        RECT 4.165 4.72 4.7 4.98 ;
      LAYER Metal2 ;
        RECT 0 6.1 10.08 6.5 ;
        RECT 3.96 4.705 4.16 6.1 ;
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
        RECT 3.955 0.22 4.165 1.14 ;
        RECT 4.465 0.22 4.675 1.07 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.125 0.88 3.335 3.34 ;
      RECT 3.125 4.22 3.335 4.985 ;
      RECT 3.335 3.08 5.115 3.34 ;
      RECT 3.335 4.22 8.455 4.48 ;
    LAYER Metal2 ;
      RECT 3.13 2.465 3.33 4.985 ;
  END
END LSDN_X1

END LIBRARY
