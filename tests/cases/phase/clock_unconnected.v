// Power-clock pins left open: empty, omitted, and a vatap with no pins.
module clock_unconnected (a, VA, VP, y, y_n, u, u_n);
  input a, VA, VP;
  output y, y_n, u, u_n;
  wire a_t, a_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x4 empty (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA());
  adamp_x4 omitted (.A(a_t), .A_N(a_f), .Y(u), .Y_N(u_n));
  vatap tap ();
endmodule
