# fa_dml_nand2_af_1: written by fileadder.views from build/gds/fa_dml_nand2_af_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_dml_nand2_af_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_dml_nand2_af_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0429 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.865 0.82 2.705 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0429 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.335 1.3 3.175 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0429 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.865 1.78 2.705 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3141 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.71 0.34 3.33 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 3.47 0.475 4.82 ;
        RECT 1.355 3.47 1.615 4.82 ;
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
        RECT 1.925 0.22 2.185 1.57 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 1.41 0.475 1.75 ;
      RECT 0.095 1.75 0.475 1.96 ;
      RECT 0.5 2.14 0.865 2.43 ;
      RECT 1.535 2.14 1.9 2.43 ;
      RECT 1.04 2.61 1.36 2.9 ;
      RECT 0.095 3.08 1.925 3.29 ;
      RECT 1.925 3.08 2.185 3.63 ;
      RECT 0.785 3.29 1.045 3.63 ;
  END
END fa_dml_nand2_af_1

END LIBRARY
