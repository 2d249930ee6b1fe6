// fa_dml_nand2_af_2: written by fileadder.views from fileadder/cells.py
`timescale 1ns / 1ps
module fa_dml_nand2_af_2 (A, B, CLK, Y);
  input A, B, CLK;
  output Y;
  assign Y = !(A & B & CLK);
endmodule
