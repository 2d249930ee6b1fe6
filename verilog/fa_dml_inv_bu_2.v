// fa_dml_inv_bu_2: written by fileadder.views from fileadder/cells.py
`timescale 1ns / 1ps
module fa_dml_inv_bu_2 (A, CLK, Y);
  input A, CLK;
  output Y;
  assign Y = !(A | CLK);
endmodule
