// bus8: an 8-bit registered bus on the otadi cells.
// Each bit drives y = (q & en) | (tst & q_next) on VP and a dual-rail line on VA.
// Each rail of a line is rated for the load of its bit: 4 pF on bits 0 and 1 (adamp_x8),
// 2 pF on bits 2 and 3 (adamp_x4), 1 pF on bits 4 and 5 (adamp_x2) and 0.5 pF on bits 6
// and 7 (adamp_x1). flow/bus8/constraint.sdc states the same loads on the ports.
module bus8 (clk, rst_n, d, en, tst, VA, VP, y, y_n);
  input clk;
  input rst_n;
  input [7:0] d;
  input en;
  input tst;
  input VA;
  input VP;
  output [7:0] y;
  output [7:0] y_n;

  wire [7:0] q, b;
  wire en_q, tst_q;
  wire [7:0] q_t, q_f, b_t, b_f, s_t, s_f;
  wire [1:0] en_t, en_f;

  // Registers
  sg13g2_dfrbpq_1 reg_q0 (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(q[0]));
  sg13g2_dfrbpq_1 reg_q1 (.CLK(clk), .RESET_B(rst_n), .D(d[1]), .Q(q[1]));
  sg13g2_dfrbpq_1 reg_q2 (.CLK(clk), .RESET_B(rst_n), .D(d[2]), .Q(q[2]));
  sg13g2_dfrbpq_1 reg_q3 (.CLK(clk), .RESET_B(rst_n), .D(d[3]), .Q(q[3]));
  sg13g2_dfrbpq_1 reg_q4 (.CLK(clk), .RESET_B(rst_n), .D(d[4]), .Q(q[4]));
  sg13g2_dfrbpq_1 reg_q5 (.CLK(clk), .RESET_B(rst_n), .D(d[5]), .Q(q[5]));
  sg13g2_dfrbpq_1 reg_q6 (.CLK(clk), .RESET_B(rst_n), .D(d[6]), .Q(q[6]));
  sg13g2_dfrbpq_1 reg_q7 (.CLK(clk), .RESET_B(rst_n), .D(d[7]), .Q(q[7]));
  sg13g2_dfrbpq_1 reg_en (.CLK(clk), .RESET_B(rst_n), .D(en), .Q(en_q));
  sg13g2_dfrbpq_1 reg_tst (.CLK(clk), .RESET_B(rst_n), .D(tst), .Q(tst_q));

  // Test path from the next bit
  sg13g2_and2_1 and_b0 (.A(tst_q), .B(q[1]), .X(b[0]));
  sg13g2_and2_1 and_b1 (.A(tst_q), .B(q[2]), .X(b[1]));
  sg13g2_and2_1 and_b2 (.A(tst_q), .B(q[3]), .X(b[2]));
  sg13g2_and2_1 and_b3 (.A(tst_q), .B(q[4]), .X(b[3]));
  sg13g2_and2_1 and_b4 (.A(tst_q), .B(q[5]), .X(b[4]));
  sg13g2_and2_1 and_b5 (.A(tst_q), .B(q[6]), .X(b[5]));
  sg13g2_and2_1 and_b6 (.A(tst_q), .B(q[7]), .X(b[6]));
  sg13g2_and2_1 and_b7 (.A(tst_q), .B(q[0]), .X(b[7]));

  // Splitters
  split_x1 split_q0 (.A(q[0]), .Y(q_t[0]), .Y_N(q_f[0]));
  split_x1 split_q1 (.A(q[1]), .Y(q_t[1]), .Y_N(q_f[1]));
  split_x1 split_q2 (.A(q[2]), .Y(q_t[2]), .Y_N(q_f[2]));
  split_x1 split_q3 (.A(q[3]), .Y(q_t[3]), .Y_N(q_f[3]));
  split_x1 split_q4 (.A(q[4]), .Y(q_t[4]), .Y_N(q_f[4]));
  split_x1 split_q5 (.A(q[5]), .Y(q_t[5]), .Y_N(q_f[5]));
  split_x1 split_q6 (.A(q[6]), .Y(q_t[6]), .Y_N(q_f[6]));
  split_x1 split_q7 (.A(q[7]), .Y(q_t[7]), .Y_N(q_f[7]));
  split_x1 split_b0 (.A(b[0]), .Y(b_t[0]), .Y_N(b_f[0]));
  split_x1 split_b1 (.A(b[1]), .Y(b_t[1]), .Y_N(b_f[1]));
  split_x1 split_b2 (.A(b[2]), .Y(b_t[2]), .Y_N(b_f[2]));
  split_x1 split_b3 (.A(b[3]), .Y(b_t[3]), .Y_N(b_f[3]));
  split_x1 split_b4 (.A(b[4]), .Y(b_t[4]), .Y_N(b_f[4]));
  split_x1 split_b5 (.A(b[5]), .Y(b_t[5]), .Y_N(b_f[5]));
  split_x1 split_b6 (.A(b[6]), .Y(b_t[6]), .Y_N(b_f[6]));
  split_x1 split_b7 (.A(b[7]), .Y(b_t[7]), .Y_N(b_f[7]));
  split_x1 split_en0 (.A(en_q), .Y(en_t[0]), .Y_N(en_f[0]));
  split_x1 split_en1 (.A(en_q), .Y(en_t[1]), .Y_N(en_f[1]));

  // Select and enable on VP
  ao21_x1 sel0 (.A1(q_t[0]), .A1_N(q_f[0]), .A2(en_t[0]), .A2_N(en_f[0]), .B(b_t[0]), .B_N(b_f[0]), .Y(s_t[0]), .Y_N(s_f[0]), .VA(VP));
  ao21_x1 sel1 (.A1(q_t[1]), .A1_N(q_f[1]), .A2(en_t[0]), .A2_N(en_f[0]), .B(b_t[1]), .B_N(b_f[1]), .Y(s_t[1]), .Y_N(s_f[1]), .VA(VP));
  ao21_x1 sel2 (.A1(q_t[2]), .A1_N(q_f[2]), .A2(en_t[0]), .A2_N(en_f[0]), .B(b_t[2]), .B_N(b_f[2]), .Y(s_t[2]), .Y_N(s_f[2]), .VA(VP));
  ao21_x1 sel3 (.A1(q_t[3]), .A1_N(q_f[3]), .A2(en_t[0]), .A2_N(en_f[0]), .B(b_t[3]), .B_N(b_f[3]), .Y(s_t[3]), .Y_N(s_f[3]), .VA(VP));
  ao21_x1 sel4 (.A1(q_t[4]), .A1_N(q_f[4]), .A2(en_t[1]), .A2_N(en_f[1]), .B(b_t[4]), .B_N(b_f[4]), .Y(s_t[4]), .Y_N(s_f[4]), .VA(VP));
  ao21_x1 sel5 (.A1(q_t[5]), .A1_N(q_f[5]), .A2(en_t[1]), .A2_N(en_f[1]), .B(b_t[5]), .B_N(b_f[5]), .Y(s_t[5]), .Y_N(s_f[5]), .VA(VP));
  ao21_x1 sel6 (.A1(q_t[6]), .A1_N(q_f[6]), .A2(en_t[1]), .A2_N(en_f[1]), .B(b_t[6]), .B_N(b_f[6]), .Y(s_t[6]), .Y_N(s_f[6]), .VA(VP));
  ao21_x1 sel7 (.A1(q_t[7]), .A1_N(q_f[7]), .A2(en_t[1]), .A2_N(en_f[1]), .B(b_t[7]), .B_N(b_f[7]), .Y(s_t[7]), .Y_N(s_f[7]), .VA(VP));

  // Line drivers on VA
  adamp_x8 drv0 (.A(s_t[0]), .A_N(s_f[0]), .Y(y[0]), .Y_N(y_n[0]), .VA(VA));
  adamp_x8 drv1 (.A(s_t[1]), .A_N(s_f[1]), .Y(y[1]), .Y_N(y_n[1]), .VA(VA));
  adamp_x4 drv2 (.A(s_t[2]), .A_N(s_f[2]), .Y(y[2]), .Y_N(y_n[2]), .VA(VA));
  adamp_x4 drv3 (.A(s_t[3]), .A_N(s_f[3]), .Y(y[3]), .Y_N(y_n[3]), .VA(VA));
  adamp_x2 drv4 (.A(s_t[4]), .A_N(s_f[4]), .Y(y[4]), .Y_N(y_n[4]), .VA(VA));
  adamp_x2 drv5 (.A(s_t[5]), .A_N(s_f[5]), .Y(y[5]), .Y_N(y_n[5]), .VA(VA));
  adamp_x1 drv6 (.A(s_t[6]), .A_N(s_f[6]), .Y(y[6]), .Y_N(y_n[6]), .VA(VA));
  adamp_x1 drv7 (.A(s_t[7]), .A_N(s_f[7]), .Y(y[7]), .Y_N(y_n[7]), .VA(VA));

  // Power-clock taps, one per band row, kept through synthesis
  (* keep *) vatap tap_va0 (.VA(VA));
  (* keep *) vatap tap_va1 (.VA(VA));
  (* keep *) vatap tap_vp0 (.VA(VP));
  (* keep *) vatap tap_vp1 (.VA(VP));
  (* keep *) vatap tap_vp2 (.VA(VP));
  (* keep *) vatap tap_vp3 (.VA(VP));
endmodule
