# written by evelm build from the drawn layout of ev_fa_x1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ev_fa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ev_fa_x1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.77 0.34 2.955 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.32 0.77 7.48 2.955 ;
    END
  END CO
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5512 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.29 0.4 4.64 0.66 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5512 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.29 3.12 4.64 3.38 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4134 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.95 1.96 1.11 2.01 ;
        RECT 0.95 2.01 5.81 2.17 ;
        RECT 0.95 2.17 1.11 2.22 ;
        RECT 2.76 1.96 2.92 2.01 ;
        RECT 2.76 2.17 2.92 2.22 ;
        RECT 5.65 1.96 5.81 2.01 ;
        RECT 5.65 2.17 5.81 2.22 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.69 2.75 0.85 3.56 ;
        RECT 2.93 2.75 3.09 3.56 ;
        RECT 3.95 2.41 4.11 3.56 ;
        RECT 4.97 2.75 5.13 3.56 ;
        RECT 6.81 2.41 6.97 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.69 0.22 0.85 1.03 ;
        RECT 2.93 0.22 3.09 1.03 ;
        RECT 3.95 0.22 4.11 1.09 ;
        RECT 4.97 0.22 5.13 1.03 ;
        RECT 6.81 0.22 6.97 1.09 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.21 2.07 1.37 ;
      RECT 0.52 1.37 0.68 2.4 ;
      RECT 0.52 2.4 2.07 2.56 ;
      RECT 1.91 0.83 2.07 1.21 ;
      RECT 1.91 2.56 2.07 3.01 ;
      RECT 2.25 1.55 2.41 1.6 ;
      RECT 2.25 1.6 7.14 1.76 ;
      RECT 2.25 1.76 2.41 1.81 ;
      RECT 2.42 0.83 2.58 1.21 ;
      RECT 2.42 1.21 3.6 1.37 ;
      RECT 2.42 2.4 3.6 2.56 ;
      RECT 2.42 2.56 2.58 3.01 ;
      RECT 3.44 0.83 3.6 1.21 ;
      RECT 3.44 2.56 3.6 3.01 ;
      RECT 4.46 0.89 4.62 1.21 ;
      RECT 4.46 1.21 5.64 1.37 ;
      RECT 4.46 2.4 5.64 2.56 ;
      RECT 4.46 2.56 4.62 2.67 ;
      RECT 5.48 0.83 5.64 1.21 ;
      RECT 5.48 2.56 5.64 3.01 ;
      RECT 5.99 0.83 6.15 1.6 ;
      RECT 5.99 1.76 6.15 3.01 ;
      RECT 6.98 1.55 7.14 1.6 ;
      RECT 6.98 1.76 7.14 1.81 ;
  END
END ev_fa_x1

END LIBRARY
