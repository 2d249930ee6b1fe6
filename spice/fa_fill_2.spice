* fa_fill_2: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_fill_2 VDD VSS
.ends fa_fill_2
