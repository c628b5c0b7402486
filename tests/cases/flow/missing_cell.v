// Two cells in a chain; the second names a cell that the library does not have.
module missing_cell (a, y);
  input a;
  output y;
  wire middle;

  flowtest_wide_1 first (.A(a), .Y(middle));
  vardo12_th8m9_1 second (.A0(middle), .A1(a), .A2(a), .A3(a), .A4(a), .A5(a), .A6(a), .A7(a), .Y(y));
endmodule
