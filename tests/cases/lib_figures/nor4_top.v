// One kit nor4_1 from port a, for the OpenSTA read of the figures test.
module top (a, y);
  input a;
  output y;

  sky130_fd_sc_hd__nor4_1 u1 (.A(a), .B(1'b0), .C(1'b0), .D(1'b0), .Y(y));
endmodule
