* fa_antenna_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_antenna_1 A VDD VSS
D0 VSS A dantenna m=1 w=0.48u l=0.48u a=0.2304p p=1.92u
.ends fa_antenna_1
