// Three flowtest_wide_1 (33 sites) in a chain.
module three_cells (a, y);
  input a;
  output y;
  wire first_out, second_out;

  flowtest_wide_1 first (.A(a), .Y(first_out));
  flowtest_wide_1 second (.A(first_out), .Y(second_out));
  flowtest_wide_1 third (.A(second_out), .Y(y));
endmodule
