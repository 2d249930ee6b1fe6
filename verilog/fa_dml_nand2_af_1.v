// fa_dml_nand2_af_1: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_dml_nand2_af_1 (A, B, CLK, Y);
  input A, B, CLK;
  output Y;
  assign Y = !(A & B & CLK);
  specify
    (A => Y) = (0.383, 0.538);
    (B => Y) = (0.387, 0.543);
  endspecify
endmodule
