# made by: python3 -m estuary.lef LSDN_CC_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LSDN_CC_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LSDN_CC_X1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.405 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.475 0.44 5.865 0.7 ;
        RECT 5.655 0.7 5.865 0.945 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 4.28 1.405 6.75 ;
        RECT 1.405 4.475 1.545 4.765 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.685 4 ;
        RECT 0.685 3.02 0.895 4.54 ;
        RECT 0.895 3.56 7.2 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 4.2 5.025 4.46 5.615 ;
        RECT 4.225 4.985 4.435 5.025 ;
      LAYER Metal2 ;
        RECT 3.98 6.1 4.68 6.5 ;
        RECT 4.23 4.985 4.43 6.1 ;
      LAYER Via2 ;
        RECT 4.03 6.205 4.22 6.395 ;
        RECT 4.44 6.205 4.63 6.395 ;
      LAYER Metal3 ;
        RECT 3.83 6.1 4.83 6.5 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0 7.34 7.2 7.78 ;
        RECT 0.685 6.49 0.895 7.34 ;
        RECT 2.865 0.22 3.075 1.07 ;
        RECT 5.085 0.22 5.295 1.07 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 2.565 0.94 2.825 ;
      RECT 0.175 2.825 0.385 3.28 ;
      RECT 0.405 2.02 0.665 2.37 ;
      RECT 0.94 2.55 1.15 2.84 ;
      RECT 1.15 2.565 1.175 2.825 ;
      RECT 1.195 3.02 1.565 3.28 ;
      RECT 1.355 2.05 1.565 3.02 ;
      RECT 2.035 0.81 2.245 2.84 ;
      RECT 3.095 4.22 4.46 4.38 ;
      RECT 3.255 3.08 4.465 3.34 ;
      RECT 3.695 0.81 3.905 2.34 ;
      RECT 4.255 0.81 4.465 3.08 ;
    LAYER Metal2 ;
      RECT 0.435 2.05 0.635 2.095 ;
      RECT 0.435 2.095 3.7 2.295 ;
      RECT 0.435 2.295 0.635 2.34 ;
      RECT 0.945 2.55 1.145 2.595 ;
      RECT 0.945 2.595 2.04 2.795 ;
      RECT 0.945 2.795 1.145 2.84 ;
      RECT 1.36 2.05 1.56 2.095 ;
      RECT 1.36 2.295 1.56 2.34 ;
      RECT 2.04 2.55 2.24 2.84 ;
      RECT 3.7 2.05 3.9 2.34 ;
  END
END LSDN_CC_X1

END LIBRARY
