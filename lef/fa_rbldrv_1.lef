# fa_rbldrv_1: written by fileadder.views from build/gds/fa_rbldrv_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_rbldrv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_rbldrv_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.195 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 2.335 0.82 3.175 ;
    END
  END A
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.865 1.3 2.705 ;
    END
  END RWL
  PIN RWLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.117 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 2.335 1.78 3.175 ;
    END
  END RWLB
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.51 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.71 0.34 3.33 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 3.6 0.58 4.82 ;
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
        RECT 0.32 0.22 0.58 1.42 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.34 1.26 1.6 1.96 ;
      RECT 0.095 1.75 1.34 1.96 ;
      RECT 1.04 2.14 1.36 2.43 ;
      RECT 0.56 2.61 0.88 2.9 ;
      RECT 1.445 2.61 1.825 2.9 ;
      RECT 0.095 3.08 1.34 3.29 ;
      RECT 1.34 3.08 1.6 4.1 ;
  END
END fa_rbldrv_1

END LIBRARY
