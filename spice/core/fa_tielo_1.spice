* fa_tielo_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_tielo_1 L_LO VDD VSS
XP1 held L_LO VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN0 VSS held L_LO VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends fa_tielo_1
