# fa_latch_1: written by fileadder.views from build/gds/fa_latch_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_latch_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.435 0.34 3.605 ;
    END
  END D
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.865 1.3 2.705 ;
    END
  END WWL
  PIN WWLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 2.335 0.82 3.175 ;
    END
  END WWLB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.435 1.78 3.605 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 1.435 2.74 3.605 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.595 3.47 1.855 4.82 ;
        RECT 0 4.82 2.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 1.595 0.22 1.855 1.57 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.485 1.335 0.745 1.75 ;
      RECT 2.135 1.335 2.395 1.75 ;
      RECT 1.025 1.41 1.285 1.96 ;
      RECT 0.095 1.75 0.745 1.96 ;
      RECT 1.285 1.75 1.825 1.96 ;
      RECT 2.135 1.75 2.785 1.96 ;
      RECT 0.74 2.14 1.345 2.43 ;
      RECT 1.535 2.14 2.14 2.43 ;
      RECT 0.38 2.61 0.865 2.9 ;
      RECT 1.31 2.61 2.785 2.9 ;
      RECT 0.095 3.08 0.745 3.29 ;
      RECT 1.025 3.08 1.285 3.63 ;
      RECT 1.285 3.08 1.825 3.29 ;
      RECT 2.135 3.08 2.785 3.29 ;
      RECT 0.485 3.29 0.745 4.1 ;
      RECT 2.135 3.29 2.395 3.705 ;
  END
END fa_latch_1

END LIBRARY
