* fa_latch_1 cut short after the write gate: no storage loop and no end of the subcircuit
.subckt fa_latch_1 D WWL WWLB Q QN VDD VSS
XP0 D WWLB Q VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN0 D WWL Q VSS sg13_lv_nm
