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
    (D => Q) = (0.144, 0.137);
    (posedge WWL => (Q : D)) = (0.175, 0.164);
    (negedge WWLB => (Q : D)) = (0.175, 0.164);
    (D => QN) = (0.436, 0.446);
    (posedge WWL => (QN : D)) = (0.463, 0.478);
    (negedge WWLB => (QN : D)) = (0.463, 0.478);
    $setuphold(negedge WWL, D, 0.060, -0.028);
    $setuphold(posedge WWLB, D, 0.060, -0.028);
    $width(posedge WWL, 0.066);
    $width(negedge WWLB, 0.066);
  endspecify
endmodule
