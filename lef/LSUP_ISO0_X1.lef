# made by: python3 -m estuary.lef LSUP_ISO0_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSUP_ISO0_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSUP_ISO0_X1 0 0 ;
  SIZE 9.12 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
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
    ANTENNADIFFAREA 0.576 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.73 3.08 7.585 3.34 ;
        RECT 7.375 0.89 7.585 3.08 ;
        RECT 7.585 1.115 7.785 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.28 4 0.49 4.96 ;
        RECT 0.885 2.92 1.095 3.56 ;
        RECT 1.995 2.92 2.205 3.56 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 5 4.22 6.23 4.43 ;
        RECT 5.025 4.43 5.235 4.62 ;
        RECT 5.63 5.88 6.23 6.47 ;
        RECT 5.825 5.84 6.035 5.88 ;
      LAYER Metal2 ;
        RECT 5.03 4.33 5.23 6.1 ;
        RECT 5.03 6.1 5.83 6.5 ;
        RECT 5.83 5.84 6.03 6.5 ;
      LAYER Via2 ;
        RECT 5.23 6.205 5.42 6.395 ;
        RECT 5.64 6.205 5.83 6.395 ;
      LAYER Metal3 ;
        RECT 5.03 6.1 6.03 6.5 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0 7.34 9.12 7.78 ;
        RECT 0.28 6.39 0.49 7.34 ;
        RECT 0.885 0.22 1.095 1.17 ;
        RECT 3.225 0.22 3.435 1.515 ;
        RECT 4.885 0.22 5.095 1.515 ;
        RECT 6.545 0.22 6.755 1.49 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 0.91 0.585 3.2 ;
      RECT 0.765 1.62 2.985 1.88 ;
      RECT 0.79 4.36 1 6.65 ;
      RECT 1 5.75 1.42 6.01 ;
      RECT 1.44 1.88 1.65 3.18 ;
      RECT 1.995 0.91 2.205 1.62 ;
      RECT 2.385 0.44 2.595 0.84 ;
      RECT 2.595 0.44 3.045 0.7 ;
      RECT 2.775 1.88 2.985 3.08 ;
      RECT 2.775 3.08 3.875 3.34 ;
      RECT 4.055 0.915 4.265 3.08 ;
      RECT 4.055 3.08 4.6 3.34 ;
      RECT 4.34 5.175 4.6 5.435 ;
      RECT 4.6 5.2 5.26 5.41 ;
      RECT 5 2.64 5.69 2.9 ;
      RECT 5 2.9 5.26 3.38 ;
      RECT 5.63 5.05 6.73 5.26 ;
      RECT 5.69 2.02 5.95 2.77 ;
      RECT 5.69 2.77 5.925 2.9 ;
      RECT 5.715 0.915 5.925 2.02 ;
      RECT 6.73 5.025 6.99 5.285 ;
    LAYER Metal2 ;
      RECT 0.38 1.605 0.58 1.65 ;
      RECT 0.38 1.65 0.58 1.895 ;
      RECT 0.58 1.65 2.39 1.85 ;
      RECT 2.39 0.55 2.59 1.85 ;
  END
END LSUP_ISO0_X1

END LIBRARY
