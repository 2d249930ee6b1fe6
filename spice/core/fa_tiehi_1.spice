* fa_tiehi_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_tiehi_1 L_HI VDD VSS
XP0 VDD held L_HI VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN1 held L_HI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends fa_tiehi_1
