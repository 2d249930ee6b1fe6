# fa_dml_nand2_af_2: written by fileadder.views from build/gds/fa_dml_nand2_af_2.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_dml_nand2_af_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_dml_nand2_af_2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.169 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.865 0.82 2.705 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.169 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.335 1.3 3.175 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2132 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.865 1.78 2.705 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7872 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.435 0.34 3.605 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 3.6 0.535 4.82 ;
        RECT 1.34 3.6 1.6 4.82 ;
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
        RECT 1.865 0.22 2.125 1.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 1.02 0.535 1.75 ;
      RECT 0.095 1.75 0.535 1.96 ;
      RECT 0.53 2.14 0.865 2.43 ;
      RECT 1.535 2.14 1.87 2.43 ;
      RECT 1.04 2.61 1.36 2.9 ;
      RECT 0.095 3.08 1.865 3.29 ;
      RECT 1.865 3.08 2.125 4.1 ;
      RECT 0.8 3.29 1.06 3.76 ;
  END
END fa_dml_nand2_af_2

END LIBRARY
