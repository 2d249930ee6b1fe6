# fa_tiehi_1: written by fileadder.views from build/gds/core/fa_tiehi_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_tiehi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_tiehi_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1005 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.335 1.3 3.605 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 3.47 0.52 4.82 ;
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 1.4 0.22 1.66 1.57 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 1.41 1.09 1.75 ;
      RECT 0.575 1.75 1.09 1.96 ;
      RECT 0.545 2.14 0.865 2.43 ;
      RECT 1.055 2.61 1.375 2.9 ;
      RECT 0.83 3.08 1.345 3.29 ;
      RECT 0.83 3.29 1.09 3.63 ;
    LAYER Metal2 ;
      RECT 0.62 1.435 0.82 2.705 ;
  END
END fa_tiehi_1

END LIBRARY
