// Two ao21_x1 on VP in series (finding R1).
module vp_series (a, b, c, VA, VP, y, y_n);
  input a, b, c, VA, VP;
  output y, y_n;
  wire a_t, a_f, b_t, b_f, c_t, c_f, s_t, s_f, u_t, u_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(b_t), .Y_N(b_f));
  split_x1 split_c (.A(c), .Y(c_t), .Y_N(c_f));
  ao21_x1 first (.A1(a_t), .A1_N(a_f), .A2(b_t), .A2_N(b_f), .B(c_t), .B_N(c_f), .Y(s_t), .Y_N(s_f), .VA(VP));
  ao21_x1 second (.A1(s_t), .A1_N(s_f), .A2(b_t), .A2_N(b_f), .B(c_t), .B_N(c_f), .Y(u_t), .Y_N(u_f), .VA(VP));
  adamp_x4 drive (.A(u_t), .A_N(u_f), .Y(y), .Y_N(y_n), .VA(VA));
endmodule
