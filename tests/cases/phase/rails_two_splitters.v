// The rails of one input come from two splitters.
module rails_two_splitters (a, b, VA, VP, y, y_n, u, u_n);
  input a, b, VA, VP;
  output y, y_n, u, u_n;
  wire a_t, a_f, b_t, b_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(b_t), .Y_N(b_f));
  adamp_x4 drive (.A(a_t), .A_N(b_f), .Y(y), .Y_N(y_n), .VA(VA));
  adamp_x4 other (.A(b_t), .A_N(a_f), .Y(u), .Y_N(u_n), .VA(VA));
endmodule
