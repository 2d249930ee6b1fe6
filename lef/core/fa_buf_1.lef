# fa_buf_1: written by fileadder.views from build/gds/core/fa_buf_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_buf_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.865 0.82 2.705 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.255 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.71 1.78 3.33 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 3.47 1.09 4.82 ;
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
        RECT 0.83 0.22 1.09 1.57 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.26 1.41 0.52 1.75 ;
      RECT 1.37 1.41 1.63 1.75 ;
      RECT 0.095 1.75 0.52 1.96 ;
      RECT 1.37 1.75 1.825 1.96 ;
      RECT 0.545 2.14 0.865 2.43 ;
      RECT 0.095 2.61 1.375 2.9 ;
      RECT 0.095 3.08 0.55 3.29 ;
      RECT 1.37 3.08 1.825 3.29 ;
      RECT 0.29 3.29 0.55 3.63 ;
      RECT 1.37 3.29 1.63 3.705 ;
    LAYER Metal2 ;
      RECT 0.14 1.71 0.34 3.33 ;
  END
END fa_buf_1

END LIBRARY
