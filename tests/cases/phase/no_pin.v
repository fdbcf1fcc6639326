// adamp_x4 has no VP pin.
module no_pin (a, VA, VP, y, y_n);
  input a, VA, VP;
  output y, y_n;
  wire a_t, a_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x4 drive (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VP(VP));
endmodule
