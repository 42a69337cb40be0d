# written by evelm build from the drawn layout of ev_p_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_p_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_p_x1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.425 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.75 0.83 4.205 1.09 ;
        RECT 3.75 2.625 4.205 3.225 ;
        RECT 3.985 1.09 4.205 2.625 ;
    END
  END X
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.255 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 0.73 1.53 1.51 ;
        RECT 1.2 1.51 1.87 1.67 ;
        RECT 1.71 1.67 1.87 3.205 ;
    END
  END P
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.21 1.29 0.51 1.89 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.18 2.945 0.34 3.56 ;
        RECT 3.24 2.945 3.4 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.18 0.22 0.34 0.99 ;
        RECT 2.22 0.22 2.38 0.99 ;
        RECT 3.24 0.22 3.4 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.73 0.85 1.46 ;
      RECT 0.69 1.46 0.99 1.72 ;
      RECT 0.69 1.72 0.85 3.205 ;
      RECT 1.71 0.73 1.87 1.17 ;
      RECT 1.71 1.17 2.38 1.33 ;
      RECT 2.22 1.33 2.38 1.97 ;
      RECT 2.22 1.97 2.52 2.23 ;
      RECT 2.22 2.23 2.38 3.205 ;
      RECT 2.73 0.73 2.89 1.68 ;
      RECT 2.73 1.68 3.655 1.84 ;
      RECT 2.73 1.84 2.89 3.205 ;
      RECT 3.495 1.63 3.655 1.68 ;
      RECT 3.495 1.84 3.655 1.89 ;
  END
END ev_p_x1

END LIBRARY
