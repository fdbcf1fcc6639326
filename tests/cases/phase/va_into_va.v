// Two adamp stages on VA in series.
module va_into_va (a, VA, VP, y, y_n);
  input a, VA, VP;
  output y, y_n;
  wire a_t, a_f, e_t, e_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x1 early (.A(a_t), .A_N(a_f), .Y(e_t), .Y_N(e_f), .VA(VA));
  adamp_x4 drive (.A(e_t), .A_N(e_f), .Y(y), .Y_N(y_n), .VA(VA));
endmodule
