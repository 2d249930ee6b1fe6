// fa_dml_inv_bu_2 as its model stood with the function of a NOR2 of A and CLK, which the cell does not compute
`timescale 1ns / 1ps
module fa_dml_inv_bu_2 (A, CLK, Y);
  input A, CLK;
  output Y;
  assign Y = !(A | CLK);
  specify
    (A => Y) = (0.133, 0.244);
  endspecify
endmodule
