// A two-stage cell with its VP and VA pins swapped.
module two_stage (a, VA, VP, y, y_n, u, u_n);
  input a, VA, VP;
  output y, y_n, u, u_n;
  wire a_t, a_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp2_x8 swapped (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VP), .VP(VA));
  adamp2_x8 right (.A(a_t), .A_N(a_f), .Y(u), .Y_N(u_n), .VA(VA), .VP(VP));
endmodule
