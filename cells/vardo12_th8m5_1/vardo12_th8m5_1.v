// Five-of-eight threshold cell of the checker (module M_1, output O_1).
`timescale 1ns / 1ps
`celldefine
module vardo12_th8m5_1 (A0, A1, A2, A3, A4, A5, A6, A7, VBP, VGND, VNB, VPB, VPWR, Y);
  input A0, A1, A2, A3, A4, A5, A6, A7;
  input VBP;  // load bias from vardo12_bias_1, no logic
  inout VGND, VNB, VPB, VPWR;
  output Y;
  wire [3:0] ones = A0 + A1 + A2 + A3 + A4 + A5 + A6 + A7;
  assign Y = !(ones >= 4'd5);
endmodule
`endcelldefine
