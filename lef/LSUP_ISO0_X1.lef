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
        RECT 8.055 1.115 8.175 1.405 ;
        RECT 8.055 4.895 8.175 5.185 ;
        RECT 8.175 0.89 8.385 1.49 ;
        RECT 8.175 4.765 8.385 6.045 ;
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
        RECT 5.825 4.66 6.035 5.45 ;
        RECT 5.825 5.45 6.81 5.71 ;
        RECT 5.825 5.71 6.035 5.725 ;
        RECT 6.81 5.39 7.07 5.77 ;
        RECT 7.345 4.765 7.555 6.15 ;
      LAYER Metal2 ;
        RECT 5.83 5.435 6.03 6.1 ;
        RECT 5.83 6.1 7.35 6.5 ;
        RECT 7.35 5.86 7.55 6.5 ;
      LAYER Via2 ;
        RECT 6.39 6.205 6.58 6.395 ;
        RECT 6.8 6.205 6.99 6.395 ;
      LAYER Metal3 ;
        RECT 6.19 6.1 7.19 6.5 ;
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
        RECT 3.875 0.22 4.085 2.52 ;
        RECT 7.345 0.22 7.555 1.49 ;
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
      RECT 3.045 0.9 3.255 2.52 ;
      RECT 4.705 0.9 4.915 2.52 ;
      RECT 4.845 4.66 5.055 6.59 ;
      RECT 5.055 6.33 7.995 6.59 ;
      RECT 5.31 4.22 6.805 4.48 ;
      RECT 6.805 4.22 7.015 4.92 ;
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
      RECT 3.05 2.23 3.25 4.3 ;
      RECT 3.25 4.1 4.85 4.3 ;
      RECT 4.71 2.23 4.91 3.7 ;
      RECT 4.85 4.1 5.05 4.985 ;
      RECT 4.91 3.5 6.81 3.7 ;
      RECT 6.81 3.5 7.01 4.695 ;
  END
END LSUP_ISO0_X1

END LIBRARY
