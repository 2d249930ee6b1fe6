// fa_dml_inv_bu_1 as its model stood with the function of a NOR2 of A and CLK, which the cell does not compute
`timescale 1ns / 1ps
module fa_dml_inv_bu_1 (A, CLK, Y);
  input A, CLK;
  output Y;
  assign Y = !(A | CLK);
  specify
    (A => Y) = (0.224, 0.237);
  endspecify
endmodule
