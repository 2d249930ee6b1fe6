* fa_fill_4: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_fill_4 VDD VSS
.ends fa_fill_4
