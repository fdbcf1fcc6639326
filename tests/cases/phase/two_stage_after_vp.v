// An ao21_x1 on VP drives the pre-stage of a two-stage cell, which also runs on VP (case S2).
module two_stage_after_vp (a, b, c, VA, VP, y, y_n);
  input a, b, c, VA, VP;
  output y, y_n;
  wire a_t, a_f, b_t, b_f, c_t, c_f, s_t, s_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(b_t), .Y_N(b_f));
  split_x1 split_c (.A(c), .Y(c_t), .Y_N(c_f));
  ao21_x1 sel (.A1(a_t), .A1_N(a_f), .A2(b_t), .A2_N(b_f), .B(c_t), .B_N(c_f), .Y(s_t), .Y_N(s_f), .VA(VP));
  adamp2_x8 drive (.A(s_t), .A_N(s_f), .Y(y), .Y_N(y_n), .VA(VA), .VP(VP));
endmodule
