// fa_tielo_1: written by fileadder.views from fileadder/cells.py
`timescale 1ns / 1ps
module fa_tielo_1 (L_LO);
  output L_LO;
  assign L_LO = 0;
endmodule
