// A two-bit bus on a one-bit pin.
module wide (a, VA, y, y_n);
  input [1:0] a;
  input VA;
  output y, y_n;
  wire a_t, a_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x4 drive (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VA));
endmodule
