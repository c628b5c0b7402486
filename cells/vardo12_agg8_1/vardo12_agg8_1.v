// Aggregate-ones cell of the checker, V = (3, 3, 1, 1) on (O1, O0, 0, CLK_N), in its single-threshold form.
`timescale 1ns / 1ps
`celldefine
module vardo12_agg8_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK_N, O0, O1, VBP, VGND, VNB, VPB, VPWR, Y);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK_N, O0, O1;
  input VBP;  // load bias from vardo12_bias_1, no logic
  inout VGND, VNB, VPB, VPWR;
  output Y;
  wire [3:0] ones = A0 + A1 + A2 + A3 + A4 + A5 + A6 + A7;
  wire [3:0] weight = (O0 ? 4'd0 : 4'd3) + (O1 ? 4'd0 : 4'd3) + 4'd1 + (CLK_N ? 4'd0 : 4'd1);
  assign Y = ones >= weight;
endmodule
`endcelldefine
