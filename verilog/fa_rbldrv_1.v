// fa_rbldrv_1: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_rbldrv_1 (A, RWL, RWLB, Z);
  input A, RWL, RWLB;
  output Z;
  assign Z = (!RWL | RWLB) ? 1'bz : !A;
  specify
    (A => Z) = (0.236, 0.185);
    (RWL => Z) = (0.217, 0.171, 0.006, 0.217, 0.013, 0.171);
    (RWLB => Z) = (0.217, 0.171, 0.006, 0.217, 0.013, 0.171);
  endspecify
endmodule
