// fa_latch_1: written by fileadder.views from fileadder/cells.py and build/lib/fileadder_typ_1p20V_25C.lib
`timescale 1ns / 1ps
module fa_latch_1 (D, WWL, WWLB, Q, QN);
  input D, WWL, WWLB;
  output Q, QN;
  reg IQ;
  always @* if (WWL) IQ = D;
  assign Q = IQ;
  assign QN = !IQ;
  specify
    (D => Q) = (0.134, 0.114);
    (posedge WWL => (Q : D)) = (0.150, 0.135);
    (negedge WWLB => (Q : D)) = (0.150, 0.135);
    (D => QN) = (0.420, 0.385);
    (posedge WWL => (QN : D)) = (0.442, 0.403);
    (negedge WWLB => (QN : D)) = (0.442, 0.403);
    $setuphold(negedge WWL, D, 0.066, -0.031);
    $setuphold(posedge WWLB, D, 0.066, -0.031);
    $width(posedge WWL, 0.069);
    $width(negedge WWLB, 0.069);
  endspecify
endmodule
