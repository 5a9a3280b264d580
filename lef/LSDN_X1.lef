# made by: python3 -m estuary.lef LSDN_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSDN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSDN_X1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.27 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 0.44 4.45 0.7 ;
        RECT 4.215 0.7 4.425 0.945 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5983 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 3.18 2.505 3.34 ;
        RECT 1.1 1.495 2.295 1.705 ;
        RECT 2.295 1.115 2.505 3.18 ;
        RECT 5.46 0.81 5.67 1.115 ;
        RECT 5.46 1.115 5.865 1.405 ;
      LAYER Metal2 ;
        RECT 2.3 1.115 2.5 1.16 ;
        RECT 2.3 1.16 5.465 1.36 ;
        RECT 2.3 1.36 2.5 1.405 ;
        RECT 5.465 1.115 5.665 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.59 2.325 1.355 2.535 ;
        RECT 0.59 2.535 0.8 3.56 ;
        RECT 0.59 4 0.8 4.38 ;
        RECT 0.8 4.22 1.355 4.38 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 4.56 5.025 4.82 5.615 ;
        RECT 4.585 4.985 4.795 5.025 ;
      LAYER Metal2 ;
        RECT 4.34 6.1 5.04 6.5 ;
        RECT 4.59 4.985 4.79 6.1 ;
      LAYER Via2 ;
        RECT 4.39 6.205 4.58 6.395 ;
        RECT 4.8 6.205 4.99 6.395 ;
      LAYER Metal3 ;
        RECT 4.19 6.1 5.19 6.5 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0 7.34 7.68 7.78 ;
        RECT 4.63 0.22 4.84 1.07 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.66 2.255 1.92 2.605 ;
      RECT 1.66 4.22 4.82 4.38 ;
      RECT 3.8 0.81 4.01 2.575 ;
      RECT 4.01 2.3 5.28 2.56 ;
    LAYER Metal2 ;
      RECT 1.69 2.285 1.89 2.33 ;
      RECT 1.69 2.33 3.805 2.53 ;
      RECT 1.69 2.53 1.89 2.575 ;
      RECT 3.805 2.285 4.005 2.575 ;
  END
END LSDN_X1

END LIBRARY
