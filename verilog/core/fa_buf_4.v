// fa_buf_4: written by fileadder.views from fileadder/cells.py
`timescale 1ns / 1ps
module fa_buf_4 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
