// Toggle flop of the checker's clk divider, cleared while RESET_B is low.
`timescale 1ns / 1ps
`celldefine
module vardo12_tfrtp_1 (CLK, RESET_B, VGND, VNB, VPB, VPWR, Q);
  input CLK, RESET_B;
  inout VGND, VNB, VPB, VPWR;
  output reg Q;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= !Q;
endmodule
`endcelldefine
