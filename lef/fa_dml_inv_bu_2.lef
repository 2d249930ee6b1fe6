# fa_dml_inv_bu_2: written by fileadder.views from build/gds/fa_dml_inv_bu_2.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_dml_inv_bu_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_dml_inv_bu_2 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE fa12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.865 0.82 2.705 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0585 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.335 1.3 3.175 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4785 LAYER Metal2 ;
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
        RECT 0.29 3.6 0.55 4.82 ;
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
        RECT 0.26 0.22 0.52 1.57 ;
        RECT 1.37 0.22 1.63 1.495 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 1.41 1.09 1.96 ;
      RECT 0.095 1.75 0.83 1.96 ;
      RECT 0.545 2.14 0.865 2.43 ;
      RECT 1.055 2.61 1.375 2.9 ;
      RECT 0.095 3.08 1.06 3.29 ;
      RECT 0.8 3.29 1.06 4.1 ;
  END
END fa_dml_inv_bu_2

END LIBRARY
