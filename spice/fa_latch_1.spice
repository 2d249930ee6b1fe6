* fa_latch_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_latch_1 D WWL WWLB Q QN VDD VSS
XP0 QN Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XP1 VDD QN p1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP2 p1 WWL Q VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP4 Q WWLB D VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN0 QN Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN1 VSS QN n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2 n1 WWLB Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN4 Q WWL D VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends fa_latch_1
