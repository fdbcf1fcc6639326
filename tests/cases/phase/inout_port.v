// A block port of direction inout.
module inout_port (a, VA, pad);
  input a, VA;
  inout pad;
  sg13g2_buf_1 buffer (.A(a), .X(pad));
endmodule
