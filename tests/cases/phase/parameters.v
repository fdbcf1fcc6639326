// A cell instance with a parameter.
module parameters (a, y);
  input a;
  output y;
  sg13g2_buf_1 #(.DRIVE(2)) buffer (.A(a), .X(y));
endmodule
