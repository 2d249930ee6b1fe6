# fa_dml_nand2_af_2: written by fileadder.views from build/gds/fa_dml_nand2_af_2.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_dml_nand2_af_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_dml_nand2_af_2 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1157 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.865 0.82 2.705 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1157 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.335 1.3 3.175 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2522 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.865 1.78 2.705 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6266 LAYER Metal2 ;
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
        RECT 0.17 3.47 0.43 4.82 ;
        RECT 1.31 3.47 1.57 4.82 ;
        RECT 2.42 3.62 2.68 4.82 ;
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
        RECT 1.85 0.22 2.11 1.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 1.02 0.46 1.75 ;
      RECT 0.095 1.75 0.46 1.96 ;
      RECT 0.455 2.14 0.865 2.43 ;
      RECT 1.535 2.14 1.855 2.43 ;
      RECT 1.025 2.61 1.345 2.9 ;
      RECT 0.095 3.08 1.88 3.29 ;
      RECT 1.88 3.08 2.14 3.78 ;
      RECT 0.74 3.29 1 3.63 ;
  END
END fa_dml_nand2_af_2

END LIBRARY
