* fa_fill_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_fill_1 VDD VSS
.ends fa_fill_1
