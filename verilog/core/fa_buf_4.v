// fa_buf_4: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_core_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_buf_4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.148, 0.155);
  endspecify
endmodule
