// A flip-flop and a latch take a VP net; their outputs and a tie start static nets again.
module restart (clk, a, b, c, VA, VP, y, y_n, z, z_n, w, w_n);
  input clk, a, b, c, VA, VP;
  output y, y_n, z, z_n, w, w_n;
  wire a_t, a_f, b_t, b_f, c_t, c_f, s_t, s_f, q, l, h, q_t, q_f, l_t, l_f, h_t, h_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(b_t), .Y_N(b_f));
  split_x1 split_c (.A(c), .Y(c_t), .Y_N(c_f));
  ao21_x1 sel (.A1(a_t), .A1_N(a_f), .A2(b_t), .A2_N(b_f), .B(c_t), .B_N(c_f), .Y(s_t), .Y_N(s_f), .VA(VP));
  sg13g2_dfrbpq_1 flop (.CLK(clk), .RESET_B(a), .D(s_t), .Q(q));
  sg13g2_dlhq_1 hold (.GATE(clk), .D(s_f), .Q(l));
  sg13g2_tiehi high (.L_HI(h));
  split_x1 split_q (.A(q), .Y(q_t), .Y_N(q_f));
  split_x1 split_l (.A(l), .Y(l_t), .Y_N(l_f));
  split_x1 split_h (.A(h), .Y(h_t), .Y_N(h_f));
  ao21_x1 again (.A1(q_t), .A1_N(q_f), .A2(l_t), .A2_N(l_f), .B(h_t), .B_N(h_f), .Y(y), .Y_N(y_n), .VA(VP));
  adamp_x1 drive_l (.A(l_t), .A_N(l_f), .Y(z), .Y_N(z_n), .VA(VA));
  adamp_x1 drive_h (.A(h_t), .A_N(h_f), .Y(w), .Y_N(w_n), .VA(VP));
endmodule
