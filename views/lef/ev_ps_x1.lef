# written by evelm build from the drawn layout of ev_ps_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_ps_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_ps_x1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.425 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.71 0.6 2.115 0.86 ;
        RECT 1.71 2.625 2.115 3.225 ;
        RECT 1.795 0.86 2.115 2.625 ;
    END
  END X
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.04 1.615 1.41 ;
    END
  END P
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 2.07 1.615 2.445 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.18 2.68 0.34 3.56 ;
        RECT 1.2 2.68 1.36 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.2 0.22 1.36 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.56 0.34 1.68 ;
      RECT 0.18 1.68 1.615 1.84 ;
      RECT 0.69 1.84 0.85 3.28 ;
      RECT 1.455 1.63 1.615 1.68 ;
      RECT 1.455 1.84 1.615 1.89 ;
  END
END ev_ps_x1

END LIBRARY
