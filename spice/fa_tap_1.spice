* fa_tap_1: written by fileadder.views from fileadder/cells.py, not from the layout
.subckt fa_tap_1 VDD VSS
.ends fa_tap_1
