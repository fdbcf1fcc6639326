// A kit and2 reads an adamp_x4 output.
module kit_on_adamp (a, b, VA, VP, y, y_n, g);
  input a, b, VA, VP;
  output y, y_n, g;
  wire a_t, a_f;
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x4 drive (.A(a_t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VA));
  sg13g2_and2_1 gate (.A(y), .B(b), .X(g));
endmodule
