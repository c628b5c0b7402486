// One vardo12_th8m2_1 from port a, for the OpenSTA read of the figures test.
module top (a, y);
  input a;
  output y;

  // A1 high leaves A0 alone to decide Y
  vardo12_th8m2_1 u1 (.A0(a), .A1(1'b1), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0), .Y(y));
endmodule
