* fa_dml_nand2_af_2: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_dml_nand2_af_2 A B CLK Y VDD VSS
XP0 VDD A Y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP2 VDD CLK Y VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 Y CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 n2 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends fa_dml_nand2_af_2
