// A top module that instantiates a module of the same file.
module leaf (a, y);
  input a;
  output y;
  sg13g2_buf_1 buffer (.A(a), .X(y));
endmodule

module hierarchy (a, y);
  input a;
  output y;
  leaf inner (.a(a), .y(y));
endmodule
