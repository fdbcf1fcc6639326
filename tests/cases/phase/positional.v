// Pins connected by position.
module positional (a, VA, y, y_n);
  input a, VA;
  output y, y_n;
  wire a_t, a_f;
  split_x1 split_a (a, a_t, a_f);
  adamp_x4 drive (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VA));
endmodule
