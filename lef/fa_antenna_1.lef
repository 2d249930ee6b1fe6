# fa_antenna_1: written by fileadder.views from build/gds/fa_antenna_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_antenna_1
  CLASS CORE ANTENNACELL ;
  ORIGIN 0 0 ;
  FOREIGN fa_antenna_1 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2304 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.435 0.34 2.275 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.18 0.22 0.78 0.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.26 1.23 0.7 1.57 ;
      RECT 0.35 1.57 0.61 1.96 ;
      RECT 0.095 1.75 0.35 1.96 ;
  END
END fa_antenna_1

END LIBRARY
