// A kit and2 takes a VP net on A and a VA net on B; its output takes the later phase, VA.
module latest (a, b, VA, VP, y, y_n);
  input a, b, VA, VP;
  output y, y_n;
  wire a_t, a_f, b_t, b_f, p, p_n, q, q_n, g, g_t, g_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(b_t), .Y_N(b_f));
  adamp_x1 early_vp (.A(a_t), .A_N(a_f), .Y(p), .Y_N(p_n), .VA(VP));
  adamp_x1 early_va (.A(b_t), .A_N(b_f), .Y(q), .Y_N(q_n), .VA(VA));
  sg13g2_and2_1 gate (.A(p), .B(q), .X(g));
  split_x1 split_g (.A(g), .Y(g_t), .Y_N(g_f));
  adamp_x4 drive (.A(g_t), .A_N(g_f), .Y(y), .Y_N(y_n), .VA(VA));
endmodule
