# written by evelm build from the drawn layout of ev_e_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_e_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_e_x1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.325 0.77 3.645 2.75 ;
    END
  END X
  PIN PS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.102 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 0.4 1.36 1.03 ;
    END
  END PS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.255 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.22 0.77 2.52 1.4 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.18 2.205 0.34 3.56 ;
        RECT 2.73 2.15 2.89 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.18 0.22 0.34 1.03 ;
        RECT 2.73 0.22 2.89 1.37 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.77 0.85 3.12 ;
      RECT 0.69 3.12 1.105 3.38 ;
      RECT 1.71 0.77 1.87 1.58 ;
      RECT 1.71 1.58 3.145 1.74 ;
      RECT 1.71 1.74 1.87 2.73 ;
      RECT 2.22 1.92 2.52 2.73 ;
      RECT 2.985 1.53 3.145 1.58 ;
      RECT 2.985 1.74 3.145 1.79 ;
      RECT 3.24 0.77 3.325 1.37 ;
      RECT 3.24 2.15 3.325 2.75 ;
  END
END ev_e_x1

END LIBRARY
