# written by evelm build from the drawn layout of ev_gs_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_gs_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_gs_x1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.395 0.77 2.715 1.37 ;
        RECT 2.395 1.37 2.555 2.625 ;
        RECT 2.395 2.625 2.715 3.225 ;
    END
  END X
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 1.26 1.875 1.53 ;
    END
  END G
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 1.27 0.51 1.7 ;
    END
  END P
  PIN H
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.4 1.2 0.66 ;
    END
  END H
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 1.8 2.68 1.96 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.18 0.22 0.34 1.09 ;
        RECT 1.8 0.22 1.96 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 3.02 0.34 3.18 ;
      RECT 0.18 3.18 1.36 3.34 ;
      RECT 0.69 1.71 2.215 1.87 ;
      RECT 0.69 1.87 0.85 2.94 ;
      RECT 1.2 0.89 1.36 1.71 ;
      RECT 1.2 3.02 1.36 3.18 ;
      RECT 2.055 1.66 2.215 1.71 ;
      RECT 2.055 1.87 2.215 1.92 ;
      RECT 2.31 0.77 2.395 1.37 ;
      RECT 2.31 2.625 2.395 3.225 ;
  END
END ev_gs_x1

END LIBRARY
