// fa_tap_1: written by fileadder.views from fileadder/cells.py
`timescale 1ns / 1ps
module fa_tap_1 ();
endmodule
