// VA and VP on a data pin, a supply pin, a flip-flop's clock and an output port.
module clock_net (a, VA, VP, y, y_n, q, va_copy);
  input a, VA, VP;
  output y, y_n, q, va_copy;
  wire a_t, a_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f), .VDD(VP));
  adamp_x4 drive (.A(VA), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VA));
  sg13g2_dfrbpq_1 flop (.CLK(VP), .RESET_B(a), .D(a), .Q(q));
  assign va_copy = VA;
endmodule
