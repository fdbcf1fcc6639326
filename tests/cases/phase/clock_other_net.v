// Power-clock pins on a data net and on a wire named like a power-clock that is no port.
module clock_other_net (a, VP, y, y_n);
  input a, VP;
  output y, y_n;
  wire a_t, a_f, VA;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x4 drive (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VA));
  vatap tap (.VA(a));
endmodule
