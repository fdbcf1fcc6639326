// An expression where a cell instance should stand.
module expression (a, b, VA, y, y_n);
  input a, b, VA;
  output y, y_n;
  wire a_t, a_f, g;
  assign g = a & b;
  split_x1 split_a (.A(g), .Y(a_t), .Y_N(a_f));
  adamp_x4 drive (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VA));
endmodule
