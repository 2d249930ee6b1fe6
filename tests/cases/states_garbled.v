// fa_dml_inv_bu_1 cut short: the assignment has lost its operand and the module never ends
`timescale 1ns / 1ps
module fa_dml_inv_bu_1 (A, CLK, Y);
  input A, CLK;
  output Y;
  assign Y = !;
