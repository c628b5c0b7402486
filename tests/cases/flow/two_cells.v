// Two flowtest_wide_1 (22 sites) in a chain.
module two_cells (a, y);
  input a;
  output y;
  wire middle;

  flowtest_wide_1 first (.A(a), .Y(middle));
  flowtest_wide_1 second (.A(middle), .Y(y));
endmodule
