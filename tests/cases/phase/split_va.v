// split_x1 given a power-clock pin, which it does not have (finding D1).
module split_va (a, VA, t, f);
  input a, VA;
  output t, f;
  split_x1 split_a (.A(a), .Y(t), .Y_N(f), .VA(VA));
endmodule
