// A kit and2 reads the power-clock VA.
module kit_on_va (a, VA, VP, g);
  input a, VA, VP;
  output g;
  sg13g2_and2_1 gate (.A(a), .B(VA), .X(g));
endmodule
