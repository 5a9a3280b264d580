# made by: python3 -m estuary.lef LSUP_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSUP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSUP_X1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.069 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 0.44 1.735 0.7 ;
        RECT 1.335 0.7 1.545 0.945 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.576 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.42 3.08 6.275 3.34 ;
        RECT 6.065 0.89 6.275 3.08 ;
        RECT 6.275 1.115 6.345 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.175 2.6 0.385 3.56 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.69 4.22 4.92 4.43 ;
        RECT 3.715 4.43 3.925 4.62 ;
        RECT 4.32 5.88 4.92 6.47 ;
        RECT 4.515 5.84 4.725 5.88 ;
      LAYER Metal2 ;
        RECT 3.72 4.33 3.92 6.1 ;
        RECT 3.72 6.1 4.52 6.5 ;
        RECT 4.52 5.84 4.72 6.5 ;
      LAYER Via2 ;
        RECT 3.92 6.205 4.11 6.395 ;
        RECT 4.33 6.205 4.52 6.395 ;
      LAYER Metal3 ;
        RECT 3.72 6.1 4.72 6.5 ;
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
        RECT 0.175 0.22 0.385 1.24 ;
        RECT 1.915 0.22 2.125 1.76 ;
        RECT 3.575 0.22 3.785 1.76 ;
        RECT 5.235 0.22 5.445 1.49 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.98 0.895 3.08 ;
      RECT 0.685 3.08 2.565 3.34 ;
      RECT 2.745 0.82 2.955 3.08 ;
      RECT 2.745 3.08 3.29 3.34 ;
      RECT 3.03 5.025 3.29 5.285 ;
      RECT 3.29 5.05 3.95 5.26 ;
      RECT 3.69 2.64 4.64 2.77 ;
      RECT 3.69 2.77 4.615 2.9 ;
      RECT 3.69 2.9 3.95 3.38 ;
      RECT 4.32 5.05 5.42 5.26 ;
      RECT 4.38 2.17 4.64 2.64 ;
      RECT 4.405 0.82 4.615 2.17 ;
      RECT 5.42 5.025 5.68 5.285 ;
  END
END LSUP_X1

END LIBRARY
