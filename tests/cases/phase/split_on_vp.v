// split_x1 reads the output of an ao21_x1 on VP.
module split_on_vp (a, b, c, VA, VP, s, t, t_n);
  input a, b, c, VA, VP;
  output s, t, t_n;
  wire a_t, a_f, b_t, b_f, c_t, c_f, s_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(b_t), .Y_N(b_f));
  split_x1 split_c (.A(c), .Y(c_t), .Y_N(c_f));
  ao21_x1 sel (.A1(a_t), .A1_N(a_f), .A2(b_t), .A2_N(b_f), .B(c_t), .B_N(c_f), .Y(s), .Y_N(s_f), .VA(VP));
  split_x1 again (.A(s_f), .Y(t), .Y_N(t_n));
endmodule
