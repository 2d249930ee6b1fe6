// fa_fill_4: written by fileadder.views from fileadder/cells.py
`timescale 1ns / 1ps
module fa_fill_4 ();
endmodule
