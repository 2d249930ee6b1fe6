* fa_buf_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_buf_1 A X VDD VSS
XP0 mid A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP1 VDD mid X VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN0 mid A VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XN1 VSS mid X VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends fa_buf_1
