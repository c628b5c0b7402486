// vardo12_th8m2_1: Verilog model. Y = !(A0+A1+A2+A3+A4+A5+A6+A7 >= 2): the m-ones threshold
// circuit of "Efficient Highly Testable Borden Code Checkers", section II.A, figure 1, with m = 2,
// followed by the inverter that gives O_0. Ports in the schematic's order.
`timescale 1ns / 1ps
`celldefine
module vardo12_th8m2_1 (A0, A1, A2, A3, A4, A5, A6, A7, VGND, VNB, VPB, VPWR, Y);
  input A0, A1, A2, A3, A4, A5, A6, A7;
  inout VGND, VNB, VPB, VPWR;
  output Y;
  wire [3:0] ones = A0 + A1 + A2 + A3 + A4 + A5 + A6 + A7;
  assign Y = !(ones >= 4'd2);
endmodule
`endcelldefine
