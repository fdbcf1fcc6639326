// Input pins left open: omitted, empty and tied to x.
module open_inputs (a, clk, VA, VP, y, y_n, g, q);
  input a, clk, VA, VP;
  output y, y_n, g, q;
  wire a_t, a_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x4 drive (.A(a_t), .Y(y), .Y_N(y_n), .VA(VA));
  sg13g2_and2_1 gate (.A(a), .B(), .X(g));
  sg13g2_dfrbpq_1 flop (.CLK(clk), .RESET_B(a), .D(1'bx), .Q(q));
endmodule
