# written by evelm build from the drawn layout of ev_ss_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_ss_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_ss_x1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.79 0.77 6.11 2.945 ;
    END
  END X
  PIN PS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.11 1.61 5.61 1.87 ;
    END
  END PS
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 1.27 1.53 1.57 ;
    END
  END P
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.27 0.85 1.57 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.18 2.4 0.34 3.56 ;
        RECT 1.2 2.4 1.36 3.56 ;
        RECT 2.73 2.4 2.89 3.56 ;
        RECT 5.28 2.4 5.44 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 1.2 0.22 1.36 1.09 ;
        RECT 3.24 0.22 3.4 1.09 ;
        RECT 5.28 0.22 5.44 1.09 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.83 0.34 1.8 ;
      RECT 0.18 1.8 1.53 1.96 ;
      RECT 0.69 1.96 0.85 3 ;
      RECT 1.37 1.75 1.53 1.8 ;
      RECT 1.37 1.96 1.53 2.01 ;
      RECT 1.71 0.83 1.87 1.66 ;
      RECT 1.71 1.66 3.57 1.82 ;
      RECT 1.71 1.82 1.87 3 ;
      RECT 2.22 0.83 2.38 1.27 ;
      RECT 2.22 1.27 4.42 1.43 ;
      RECT 2.22 2.05 3.4 2.21 ;
      RECT 2.22 2.21 2.38 3 ;
      RECT 3.24 2.21 3.4 3.18 ;
      RECT 3.24 3.18 4.42 3.34 ;
      RECT 3.41 1.61 3.57 1.66 ;
      RECT 3.41 1.82 3.57 1.87 ;
      RECT 3.75 1.43 3.91 3 ;
      RECT 4.09 1.61 4.25 1.66 ;
      RECT 4.09 1.66 4.93 1.82 ;
      RECT 4.09 1.82 4.25 1.87 ;
      RECT 4.26 0.4 4.56 0.66 ;
      RECT 4.26 0.66 4.42 1.27 ;
      RECT 4.26 2.4 4.42 3.18 ;
      RECT 4.77 0.83 4.93 1.66 ;
      RECT 4.77 1.82 4.93 3 ;
  END
END ev_ss_x1

END LIBRARY
