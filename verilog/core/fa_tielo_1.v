// fa_tielo_1: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_core_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_tielo_1 (L_LO);
  output L_LO;
  assign L_LO = 0;
endmodule
