// Bus slices, a concatenation, an alias, a descending and an ascending range and constants on kit pins.
module buses (d, VA, VP, y, y_n, k);
  input [3:2] d;
  input VA, VP;
  output [1:0] y, y_n;
  output [0:1] k;
  wire [3:0] r;
  wire [0:1] t, f;
  wire alias;
  assign r = {d, 2'b10};
  assign alias = r[3];
  split_x1 split_0 (.A(r[2]), .Y(t[0]), .Y_N(f[0]));
  split_x1 split_1 (.A(alias), .Y(t[1]), .Y_N(f[1]));
  adamp_x4 drive_0 (.A(t[0]), .A_N(f[0]), .Y(y[0]), .Y_N(y_n[0]), .VA(VA));
  adamp_x4 drive_1 (.A(t[1]), .A_N(f[1]), .Y(y[1]), .Y_N(y_n[1]), .VA(VA));
  sg13g2_and2_1 gate_0 (.A(r[1]), .B(1'b1), .X(k[0]));
  sg13g2_and2_1 gate_1 (.A(r[0]), .B(d[3]), .X(k[1]));
endmodule
