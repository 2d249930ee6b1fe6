// fa_fill_2: written by fileadder.views from fileadder/cells.py
`timescale 1ns / 1ps
module fa_fill_2 ();
endmodule
