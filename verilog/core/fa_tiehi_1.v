// fa_tiehi_1: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_core_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_tiehi_1 (L_HI);
  output L_HI;
  assign L_HI = 1;
endmodule
