// fa_dml_inv_bu_1: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_dml_inv_bu_1 (A, CLK, Y);
  input A, CLK;
  output Y;
  assign Y = (CLK & !A) ? 1'bx : !A;
  specify
    (A => Y) = (0.224, 0.237);
  endspecify
endmodule
