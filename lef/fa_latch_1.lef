# fa_latch_1: written by fileadder.views from build/gds/fa_latch_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_latch_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.255 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 1.71 3.22 3.33 ;
    END
  END D
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0585 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.865 1.78 3.175 ;
    END
  END WWL
  PIN WWLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 2.335 2.74 3.175 ;
    END
  END WWLB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.456 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.71 1.3 3.33 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.255 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.71 0.34 3.33 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 3.47 0.955 4.82 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.695 0.22 0.955 1.57 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 1.41 0.415 1.75 ;
      RECT 1.835 1.41 2.095 1.75 ;
      RECT 2.435 1.41 2.695 1.96 ;
      RECT 2.945 1.41 3.205 1.75 ;
      RECT 0.095 1.75 0.415 1.96 ;
      RECT 1.055 1.75 2.435 1.96 ;
      RECT 2.945 1.75 3.265 1.96 ;
      RECT 0.41 2.14 1.345 2.43 ;
      RECT 1.535 2.14 2.95 2.43 ;
      RECT 0.095 2.61 1.24 2.9 ;
      RECT 1.52 2.61 1.84 2.9 ;
      RECT 2.12 2.61 2.785 2.9 ;
      RECT 0.095 3.08 0.415 3.29 ;
      RECT 1.055 3.08 2.435 3.29 ;
      RECT 2.435 3.08 2.695 3.705 ;
      RECT 2.945 3.08 3.265 3.29 ;
      RECT 0.155 3.29 0.415 3.705 ;
      RECT 1.835 3.29 2.095 3.63 ;
      RECT 2.945 3.29 3.205 3.705 ;
  END
END fa_latch_1

END LIBRARY
