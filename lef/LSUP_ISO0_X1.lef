# made by: python3 -m estuary.lef LSUP_ISO0_X1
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.45 1.57 1.8 ;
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
        RECT 7.875 0.89 8.085 1.49 ;
        RECT 7.875 4.765 8.085 6.045 ;
        RECT 8.085 1.115 8.265 1.405 ;
        RECT 8.085 4.895 8.265 5.185 ;
      LAYER Metal2 ;
        RECT 8.06 1.115 8.26 5.185 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 0.41 2.92 0.62 3.56 ;
        RECT 0.92 4 1.13 4.96 ;
        RECT 1.43 2.92 1.64 3.56 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 5.675 4.66 5.885 5.45 ;
        RECT 5.675 5.45 6.51 5.71 ;
        RECT 5.675 5.71 5.885 5.725 ;
        RECT 6.51 5.39 6.77 5.77 ;
        RECT 7.045 4.765 7.255 6.15 ;
      LAYER Metal2 ;
        RECT 5.68 5.435 5.88 6.1 ;
        RECT 5.68 6.1 7.05 6.5 ;
        RECT 7.05 5.86 7.25 6.5 ;
      LAYER Via2 ;
        RECT 6.165 6.205 6.355 6.395 ;
        RECT 6.575 6.205 6.765 6.395 ;
      LAYER Metal3 ;
        RECT 5.965 6.1 6.965 6.5 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0 7.34 11.52 7.78 ;
        RECT 0.41 0.22 0.62 1.11 ;
        RECT 0.92 6.39 1.13 7.34 ;
        RECT 3.875 0.22 4.085 2.84 ;
        RECT 7.045 0.22 7.255 1.49 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 1.335 0.645 1.685 ;
      RECT 0.41 4.36 0.62 6.65 ;
      RECT 0.92 1.01 1.43 1.27 ;
      RECT 0.92 1.27 1.13 3.195 ;
      RECT 1.31 5.705 1.57 6.055 ;
      RECT 1.43 0.835 1.64 1.27 ;
      RECT 1.815 4.36 2.025 6.65 ;
      RECT 1.82 3.065 2.03 3.355 ;
      RECT 2.03 3.08 4.525 3.34 ;
      RECT 2.23 0.425 2.44 0.715 ;
      RECT 2.44 0.44 3.695 0.7 ;
      RECT 3.045 0.88 3.255 2.84 ;
      RECT 4.705 0.88 4.915 2.84 ;
      RECT 4.845 4.66 5.055 6.59 ;
      RECT 5.055 6.33 7.695 6.59 ;
      RECT 5.235 4.22 6.505 4.48 ;
      RECT 6.505 4.22 6.715 4.92 ;
    LAYER Metal2 ;
      RECT 0.415 1.365 0.615 4.805 ;
      RECT 0.925 2.905 1.125 3.11 ;
      RECT 0.925 3.11 1.825 3.31 ;
      RECT 0.925 3.31 1.125 5.325 ;
      RECT 0.925 5.325 1.54 5.525 ;
      RECT 1.34 5.525 1.54 6.025 ;
      RECT 1.82 4.515 2.02 4.56 ;
      RECT 1.82 4.56 2.02 4.805 ;
      RECT 1.825 3.065 2.025 3.355 ;
      RECT 2.02 4.56 2.435 4.76 ;
      RECT 2.235 0.425 2.435 4.56 ;
      RECT 3.05 2.55 3.25 4.3 ;
      RECT 3.25 4.1 4.85 4.3 ;
      RECT 4.71 2.55 4.91 3.7 ;
      RECT 4.85 4.1 5.05 4.985 ;
      RECT 4.91 3.5 6.51 3.7 ;
      RECT 6.51 3.5 6.71 4.695 ;
  END
END LSUP_ISO0_X1

END LIBRARY
