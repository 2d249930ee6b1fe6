# fa_buf_4: written by fileadder.views from build/gds/core/fa_buf_4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_buf_4 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.865 0.82 2.705 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.615 LAYER Metal2 ;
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
        RECT 0.8 3.545 1.06 4.82 ;
        RECT 1.865 3.6 2.125 4.82 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.8 0.22 1.06 1.57 ;
        RECT 1.865 0.22 2.125 1.42 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.34 1.26 1.6 1.75 ;
      RECT 0.275 1.41 0.535 1.75 ;
      RECT 0.095 1.75 0.535 1.96 ;
      RECT 1.34 1.75 1.825 1.96 ;
      RECT 0.53 2.14 0.865 2.43 ;
      RECT 0.095 2.61 1.33 2.9 ;
      RECT 0.095 3.08 0.535 3.29 ;
      RECT 1.34 3.08 1.825 3.29 ;
      RECT 0.275 3.29 0.535 3.705 ;
      RECT 1.34 3.29 1.6 4.1 ;
    LAYER Metal2 ;
      RECT 0.14 1.71 0.34 3.33 ;
  END
END fa_buf_4

END LIBRARY
