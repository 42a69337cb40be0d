# written by evelm build from the drawn layout of ev_es_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_es_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_es_x1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.635 0.82 3.955 2.995 ;
    END
  END X
  PIN PS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 0.44 2.55 0.7 ;
    END
  END PS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.66 0.51 2.27 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.18 2.45 0.34 3.56 ;
        RECT 1.2 2.45 1.36 3.56 ;
        RECT 3.04 2.45 3.2 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.69 0.22 0.85 1.14 ;
        RECT 3.04 0.22 3.2 1.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.88 0.34 1.32 ;
      RECT 0.18 1.32 1.36 1.48 ;
      RECT 0.69 1.71 1.53 1.87 ;
      RECT 0.69 1.87 0.85 3.05 ;
      RECT 1.2 0.88 1.36 1.32 ;
      RECT 1.37 1.66 1.53 1.71 ;
      RECT 1.37 1.87 1.53 1.92 ;
      RECT 1.71 0.88 1.87 1.75 ;
      RECT 1.71 1.75 3.455 1.91 ;
      RECT 1.71 1.91 1.87 3.05 ;
      RECT 2.08 1.31 2.38 1.57 ;
      RECT 2.22 0.88 2.38 1.31 ;
      RECT 3.295 1.7 3.455 1.75 ;
      RECT 3.295 1.91 3.455 1.96 ;
      RECT 3.55 0.82 3.635 1.42 ;
      RECT 3.55 2.395 3.635 2.995 ;
  END
END ev_es_x1

END LIBRARY
