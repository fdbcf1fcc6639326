// otadi behavioural models. Written by otadi.verilog from the circuit descriptions
// and, for delays, setup and hold, from the typ Liberty.
`timescale 1ns/1ps
// adamp_x1: adiabatic amplifier, T-gates 1.92 um / 2.48 um
module adamp_x1 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A ^ A_N));
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);

  specify
    (VA => Y) = (2.14362, 2.15123);
    (A => Y) = (0.847391, 3.0127);
    (VA => Y_N) = (2.14314, 2.15069);
    (A_N => Y_N) = (0.848, 3.0179);
    $setup(A, posedge VA, 9.89481);
    $hold(negedge VA, A, 11.2772);
    $setup(A_N, posedge VA, 9.89481);
    $hold(negedge VA, A_N, 11.2772);
  endspecify
endmodule

// adamp_x2: adiabatic amplifier, T-gates 3.84 um / 4.96 um
module adamp_x2 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A ^ A_N));
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);
endmodule

// adamp_x4: adiabatic amplifier, T-gates 7.68 um / 9.92 um
module adamp_x4 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A ^ A_N));
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);

  specify
    (VA => Y) = (2.15676, 2.16397);
    (A => Y) = (0.86025, 3.65195);
    (VA => Y_N) = (2.15628, 2.16403);
    (A_N => Y_N) = (0.860726, 3.65713);
    $setup(A, posedge VA, 9.89644);
    $hold(negedge VA, A, 11.273);
    $setup(A_N, posedge VA, 9.89644);
    $hold(negedge VA, A_N, 11.273);
  endspecify
endmodule

// adamp_x8: adiabatic amplifier, T-gates 15.36 um / 19.84 um
module adamp_x8 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A ^ A_N));
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);
endmodule

// split_x1: splitter, a static dual-rail source sized for quiet edges
module split_x1 (A, Y, Y_N);
  input A;
  output Y, Y_N;
  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (0.394345, 0.39587);
    (A => Y_N) = (0.64423, 0.316333);
  endspecify
endmodule

// vatap: power-clock tap, Metal3 centre track to a Metal4 strap through a Via3 array
module vatap (VA);
  input VA;
endmodule

// ao21_x1: dual-rail and-or, T-gates of one adamp_x1 path, series devices doubled
module ao21_x1 (A1, A1_N, A2, A2_N, B, B_N, VA, Y, Y_N);
  input A1, A1_N, A2, A2_N, B, B_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A1 ^ A1_N) | ~(A2 ^ A2_N) | ~(B ^ B_N));
  assign Y = illegal ? 1'bx : (VA & ((A1 & A2) | B));
  assign Y_N = illegal ? 1'bx : (VA & ~((A1 & A2) | B));

  specify
    (VA => Y) = (0.28375, 0.29766);
    (A1 => Y) = (0.200119, 0.51854);
    (A2 => Y) = (0.193144, 0.46405);
    (B => Y) = (0.265851, 0.51364);
    (VA => Y_N) = (0.25881, 0.25913);
    (A1 => Y_N) = (0.21183, 0.529126);
    (A2 => Y_N) = (0.21802, 0.530873);
    (B => Y_N) = (0.19855, 0.463903);
    $setup(A1, posedge VA, 8.42704);
    $hold(negedge VA, A1, 8.43266);
    $setup(A1_N, posedge VA, 8.42704);
    $hold(negedge VA, A1_N, 8.43266);
    $setup(A2, posedge VA, 8.41983);
    $hold(negedge VA, A2, 8.23925);
    $setup(A2_N, posedge VA, 8.41983);
    $hold(negedge VA, A2_N, 8.23925);
    $setup(B, posedge VA, 8.17108);
    $hold(negedge VA, B, 8.64507);
    $setup(B_N, posedge VA, 8.17108);
    $hold(negedge VA, B_N, 8.64507);
  endspecify
endmodule
