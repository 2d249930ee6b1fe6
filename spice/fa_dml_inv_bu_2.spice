* fa_dml_inv_bu_2: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_dml_inv_bu_2 A CLK Y VDD VSS
XP0 VDD A Y VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN0 VSS A Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN1 Y CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
.ends fa_dml_inv_bu_2
