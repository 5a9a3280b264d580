# made by: python3 -m estuary.lef LSUP_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSUP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSUP_X1 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.069 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 0.44 2.565 0.7 ;
        RECT 1.335 0.7 1.545 0.945 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 1.115 6.745 1.405 ;
        RECT 6.615 4.895 6.745 5.185 ;
        RECT 6.745 0.89 6.955 1.49 ;
        RECT 6.745 4.765 6.955 6.045 ;
      LAYER Metal2 ;
        RECT 6.62 1.115 6.82 5.185 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 0.175 2.6 0.385 3.56 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 4.545 4.66 4.755 5.45 ;
        RECT 4.545 5.45 5.38 5.71 ;
        RECT 4.545 5.71 4.755 5.725 ;
        RECT 5.38 5.39 5.64 5.77 ;
        RECT 5.915 4.765 6.125 6.15 ;
      LAYER Metal2 ;
        RECT 4.55 5.435 4.75 6.1 ;
        RECT 4.55 6.1 5.92 6.5 ;
        RECT 5.92 5.86 6.12 6.5 ;
      LAYER Via2 ;
        RECT 5.035 6.205 5.225 6.395 ;
        RECT 5.445 6.205 5.635 6.395 ;
      LAYER Metal3 ;
        RECT 4.835 6.1 5.835 6.5 ;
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
        RECT 0.175 0.22 0.385 1.24 ;
        RECT 2.745 0.22 2.955 2.84 ;
        RECT 5.915 0.22 6.125 1.49 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.98 0.895 3.34 ;
      RECT 0.895 3.08 3.395 3.34 ;
      RECT 1.915 0.88 2.125 2.84 ;
      RECT 3.575 0.88 3.785 2.84 ;
      RECT 3.715 4.66 3.925 6.59 ;
      RECT 3.925 6.33 6.565 6.59 ;
      RECT 4.105 4.22 5.375 4.48 ;
      RECT 5.375 4.22 5.585 4.92 ;
    LAYER Metal2 ;
      RECT 1.92 2.55 2.12 4.3 ;
      RECT 2.12 4.1 3.72 4.3 ;
      RECT 3.58 2.55 3.78 3.7 ;
      RECT 3.72 4.1 3.92 4.985 ;
      RECT 3.78 3.5 5.38 3.7 ;
      RECT 5.38 3.5 5.58 4.695 ;
  END
END LSUP_X1

END LIBRARY
