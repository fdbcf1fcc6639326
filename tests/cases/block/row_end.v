// row_end: the netlist of the row_end case that tests/cases/block/build.py places.
module row_end (clk, rst_n, d, VA, VP, y, y_n);
  input clk, rst_n, VA, VP;
  input [0:0] d;
  output [4:0] y, y_n;
  wire [4:0] s_t, s_f;
  wire [1:0] q_t, q_f, b_t, b_f;
  wire [0:0] q;
  wire en_t, en_f;
  vatap tap_va0 (.VA(VA));
  adamp_x4 drv0 (.A(s_t[0]), .A_N(s_f[0]), .Y(y[0]), .Y_N(y_n[0]), .VA(VA));
  adamp_x4 drv1 (.A(s_t[1]), .A_N(s_f[1]), .Y(y[1]), .Y_N(y_n[1]), .VA(VA));
  adamp_x4 drv2 (.A(s_t[2]), .A_N(s_f[2]), .Y(y[2]), .Y_N(y_n[2]), .VA(VA));
  adamp_x4 drv3 (.A(s_t[3]), .A_N(s_f[3]), .Y(y[3]), .Y_N(y_n[3]), .VA(VA));
  adamp_x4 drv4 (.A(s_t[4]), .A_N(s_f[4]), .Y(y[4]), .Y_N(y_n[4]), .VA(VA));
  ao21_x1 sel0 (.A1(q_t[0]), .A1_N(q_f[0]), .A2(en_t), .A2_N(en_f), .B(b_t[0]), .B_N(b_f[0]), .Y(s_t[0]), .Y_N(s_f[0]), .VA(VP));
  vatap tap_vp0 (.VA(VP));
  ao21_x1 sel1 (.A1(q_t[1]), .A1_N(q_f[1]), .A2(en_t), .A2_N(en_f), .B(b_t[1]), .B_N(b_f[1]), .Y(s_t[1]), .Y_N(s_f[1]), .VA(VP));
  sg13g2_dfrbpq_1 reg_q0 (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(q[0]));
  split_x1 split_q0 (.A(q[0]), .Y(q_t[0]), .Y_N(q_f[0]));
endmodule
