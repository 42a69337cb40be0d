# written by evelm build from the drawn layout of ev_e_x2
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_e_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_e_x2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5282 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.24 0.77 3.56 2.955 ;
    END
  END X
  PIN PS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1428 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 0.4 1.36 1.09 ;
    END
  END PS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.22 0.83 2.52 1.52 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.18 2.28 0.34 3.56 ;
        RECT 2.73 2.355 2.89 3.56 ;
        RECT 3.75 2.355 3.91 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.18 0.22 0.34 1.09 ;
        RECT 2.73 0.22 2.89 1.37 ;
        RECT 3.75 0.22 3.91 1.37 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.83 0.85 3.12 ;
      RECT 0.69 3.12 1.105 3.38 ;
      RECT 1.71 0.83 1.87 1.7 ;
      RECT 1.71 1.7 3.06 1.86 ;
      RECT 1.71 1.86 1.87 3.01 ;
      RECT 2.22 2.04 2.52 3.01 ;
      RECT 2.9 1.65 3.06 1.7 ;
      RECT 2.9 1.86 3.06 1.91 ;
  END
END ev_e_x2

END LIBRARY
