// fa_dml_nand2_af_2: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_dml_nand2_af_2 (A, B, CLK, Y);
  input A, B, CLK;
  output Y;
  assign Y = !(A & B & CLK);
  specify
    (A => Y) = (0.404, 0.195);
    (B => Y) = (0.419, 0.201);
  endspecify
endmodule
