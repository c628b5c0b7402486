// Stage core coverage block: a chain of six vardo12_th8m2_1 and six vardo12_th8m5_1, two vardo12_agg8_1 on it, vardo12_bias_1 for both kinds and the vardo12_tfrtp_1 clock divider.
module core_coverage (x, clk, rst_n, y, z);
  input [7:0] x;  // Borden code word
  input clk;
  input rst_n;
  output y;
  output [1:0] z;

  wire o0, o1, o2, o3, o4, o5, o6, o7, o8, o9, o10;
  wire vbp;  // load bias of the vardo12_th8m5_1 and vardo12_agg8_1 cells
  wire clk_half;

  // HEAD OF THE CHAIN
  vardo12_th8m2_1 th0 (.A0(x[0]), .A1(x[1]), .A2(x[2]), .A3(x[3]), .A4(x[4]), .A5(x[5]), .A6(x[6]), .A7(x[7]), .Y(o0));
  vardo12_th8m2_1 th1 (.A0(o0), .A1(x[2]), .A2(x[3]), .A3(x[4]), .A4(x[5]), .A5(x[6]), .A6(x[7]), .A7(x[0]), .Y(o1));
  vardo12_th8m2_1 th2 (.A0(o1), .A1(o0), .A2(x[4]), .A3(x[5]), .A4(x[6]), .A5(x[7]), .A6(x[0]), .A7(x[1]), .Y(o2));

  // BODY
  vardo12_th8m2_1 th3 (.A0(o2), .A1(o1), .A2(o0), .A3(x[6]), .A4(x[7]), .A5(x[0]), .A6(x[1]), .A7(x[2]), .Y(o3));
  vardo12_th8m2_1 th4 (.A0(o3), .A1(o2), .A2(o1), .A3(x[7]), .A4(x[0]), .A5(x[1]), .A6(x[2]), .A7(x[3]), .Y(o4));
  vardo12_th8m2_1 th5 (.A0(o4), .A1(o3), .A2(o2), .A3(x[0]), .A4(x[1]), .A5(x[2]), .A6(x[3]), .A7(x[4]), .Y(o5));
  vardo12_th8m5_1 th6 (.VBP(vbp), .A0(o5), .A1(o4), .A2(o3), .A3(x[1]), .A4(x[2]), .A5(x[3]), .A6(x[4]), .A7(x[5]), .Y(o6));
  vardo12_th8m5_1 th7 (.VBP(vbp), .A0(o6), .A1(o5), .A2(o4), .A3(x[2]), .A4(x[3]), .A5(x[4]), .A6(x[5]), .A7(x[6]), .Y(o7));
  vardo12_th8m5_1 th8 (.VBP(vbp), .A0(o7), .A1(o6), .A2(o5), .A3(x[3]), .A4(x[4]), .A5(x[5]), .A6(x[6]), .A7(x[7]), .Y(o8));
  vardo12_th8m5_1 th9 (.VBP(vbp), .A0(o8), .A1(o7), .A2(o6), .A3(x[4]), .A4(x[5]), .A5(x[6]), .A6(x[7]), .A7(x[0]), .Y(o9));
  vardo12_th8m5_1 th10 (.VBP(vbp), .A0(o9), .A1(o8), .A2(o7), .A3(x[5]), .A4(x[6]), .A5(x[7]), .A6(x[0]), .A7(x[1]), .Y(o10));
  vardo12_th8m5_1 th11 (.VBP(vbp), .A0(o10), .A1(o9), .A2(o8), .A3(x[6]), .A4(x[7]), .A5(x[0]), .A6(x[1]), .A7(x[2]), .Y(y));

  // AGGREGATE CELLS
  vardo12_agg8_1 ag0 (.VBP(vbp), .A0(x[0]), .A1(x[1]), .A2(x[2]), .A3(x[3]), .A4(x[4]), .A5(x[5]), .A6(x[6]), .A7(x[7]),
                      .CLK_N(clk_half), .O0(o5), .O1(y), .Y(z[0]));
  vardo12_agg8_1 ag1 (.VBP(vbp), .A0(x[0]), .A1(x[1]), .A2(x[2]), .A3(x[3]), .A4(x[4]), .A5(x[5]), .A6(x[6]), .A7(x[7]),
                      .CLK_N(o2), .O0(o8), .O1(o10), .Y(z[1]));

  // BIAS AND CLOCK DIVIDER
  vardo12_bias_1 bias0 (.VBP(vbp));
  vardo12_tfrtp_1 div0 (.CLK(clk), .RESET_B(rst_n), .Q(clk_half));
endmodule
