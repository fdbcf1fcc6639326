// Rails from wires that nothing drives.
module undriven (VA, VP, y, y_n, z);
  input VA, VP;
  output y, y_n, z;
  wire w_t, w_f;
  adamp_x4 drive (.A(w_t), .A_N(w_f), .Y(y), .Y_N(y_n), .VA(VA));
endmodule
