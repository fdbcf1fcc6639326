// True and complement rails swapped at both stages, a legal inversion.
module rails_swapped (a, b, c, VA, VP, y, y_n);
  input a, b, c, VA, VP;
  output y, y_n;
  wire a_t, a_f, b_t, b_f, c_t, c_f, s_t, s_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(b_t), .Y_N(b_f));
  split_x1 split_c (.A(c), .Y(c_t), .Y_N(c_f));
  ao21_x1 sel (.A1(a_f), .A1_N(a_t), .A2(b_t), .A2_N(b_f), .B(c_f), .B_N(c_t), .Y(s_t), .Y_N(s_f), .VA(VP));
  adamp_x4 drive (.A(s_f), .A_N(s_t), .Y(y), .Y_N(y_n), .VA(VA));
  vatap tap_va (.VA(VA));
  vatap tap_vp (.VA(VP));
endmodule
