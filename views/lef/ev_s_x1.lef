# written by evelm build from the drawn layout of ev_s_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_s_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_s_x1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.625 0.77 4.945 2.955 ;
    END
  END X
  PIN PS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.153 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 2.675 1.36 3.38 ;
    END
  END PS
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1131 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.265 1.26 3.615 1.52 ;
    END
  END P
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1131 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.7 1.26 3.085 1.52 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.18 2.675 0.34 3.56 ;
        RECT 3.01 2.675 3.17 3.56 ;
        RECT 4.03 2.355 4.19 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.18 0.22 0.34 1.03 ;
        RECT 3.52 0.22 3.68 1.03 ;
        RECT 4.03 0.22 4.19 1.09 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.4 1.105 0.66 ;
      RECT 0.69 0.66 0.85 2.935 ;
      RECT 1.71 0.77 1.87 1.7 ;
      RECT 1.71 1.7 4.445 1.86 ;
      RECT 1.71 1.86 1.87 2.935 ;
      RECT 2.22 0.77 2.52 1.52 ;
      RECT 2.22 2.04 2.52 2.09 ;
      RECT 2.22 2.09 3.68 2.25 ;
      RECT 2.22 2.25 2.52 2.935 ;
      RECT 3.52 2.25 3.68 2.935 ;
      RECT 4.285 1.65 4.445 1.7 ;
      RECT 4.285 1.86 4.445 1.91 ;
      RECT 4.54 0.77 4.625 1.37 ;
      RECT 4.54 2.355 4.625 2.955 ;
  END
END ev_s_x1

END LIBRARY
