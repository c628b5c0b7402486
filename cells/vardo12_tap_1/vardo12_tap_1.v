// vardo12_tap_1: Verilog model of the well tie. Supply ports only, in the schematic's order; no logic.
`timescale 1ns / 1ps
`celldefine
module vardo12_tap_1 (VGND, VPWR);
  inout VGND;
  inout VPWR;
endmodule
`endcelldefine
