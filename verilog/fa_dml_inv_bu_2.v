// fa_dml_inv_bu_2: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_dml_inv_bu_2 (A, CLK, Y);
  input A, CLK;
  output Y;
  assign Y = (CLK & !A) ? 1'bx : !A;
  specify
    (A => Y) = (0.133, 0.244);
  endspecify
endmodule
