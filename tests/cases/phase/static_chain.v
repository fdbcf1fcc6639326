// A VA output through a kit buffer and a splitter into a second stage on VA.
module static_chain (a, VA, VP, y, y_n, z);
  input a, VA, VP;
  output y, y_n, z;
  wire a_t, a_f, e_t, e_f, k, k_t, k_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x1 early (.A(a_t), .A_N(a_f), .Y(e_t), .Y_N(e_f), .VA(VA));
  sg13g2_buf_1 buffer (.A(e_t), .X(k));
  split_x1 split_k (.A(k), .Y(k_t), .Y_N(k_f));
  adamp_x4 drive (.A(k_t), .A_N(k_f), .Y(y), .Y_N(y_n), .VA(VA));
  assign z = e_f;
endmodule
