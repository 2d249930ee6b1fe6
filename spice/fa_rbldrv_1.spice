* fa_rbldrv_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_rbldrv_1 A RWL RWLB Z VDD VSS
XP0 VDD A p1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP1 p1 RWLB Z VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN0 VSS A n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN1 n1 RWL Z VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends fa_rbldrv_1
