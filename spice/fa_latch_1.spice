* fa_latch_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_latch_1 D WWL WWLB Q QN VDD VSS
XP0 D WWLB Q VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP1 Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP2 VDD Q QN VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN0 D WWL Q VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XN1 Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2 VSS Q QN VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
.ends fa_latch_1
