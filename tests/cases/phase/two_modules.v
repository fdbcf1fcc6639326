// Two modules, neither instantiated by the other.
module first (a, y);
  input a;
  output y;
  sg13g2_buf_1 buffer (.A(a), .X(y));
endmodule

module second (a, y);
  input a;
  output y;
  sg13g2_inv_1 inverter (.A(a), .Y(y));
endmodule
