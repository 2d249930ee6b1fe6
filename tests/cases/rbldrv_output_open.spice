* fa_rbldrv_1 with both enable devices on an inner node, so Z is never driven
.subckt fa_rbldrv_1 A RWL RWLB Z VDD VSS
XP0 VDD A p1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP1 p1 RWLB inner VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN0 VSS A n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN1 n1 RWL inner VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends fa_rbldrv_1
