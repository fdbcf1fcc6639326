// otadi behavioural models. Written by otadi.verilog from the circuit descriptions
// and, for delays, setup and hold, from the typ Liberty.
`timescale 1ns/1ps
// adamp_x1: adiabatic amplifier, T-gates 1 um / 2 um
module adamp_x1 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A ^ A_N));
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);

  specify
    (VA => Y) = (2.14456, 2.15173);
    (A => Y) = (0.846946, 3.01223);
    (VA => Y_N) = (2.14408, 2.15121);
    (A_N => Y_N) = (0.847509, 3.01741);
    $setup(A, posedge VA, 9.99479);
    $hold(negedge VA, A, 11.2891);
    $setup(A_N, posedge VA, 9.99479);
    $hold(negedge VA, A_N, 11.2891);
  endspecify
endmodule

// adamp_x4: adiabatic amplifier, T-gates 4 um / 8 um
module adamp_x4 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A ^ A_N));
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);

  specify
    (VA => Y) = (2.15721, 2.16464);
    (A => Y) = (0.859921, 3.65153);
    (VA => Y_N) = (2.15716, 2.16445);
    (A_N => Y_N) = (0.860236, 3.65625);
    $setup(A, posedge VA, 9.99479);
    $hold(negedge VA, A, 11.2891);
    $setup(A_N, posedge VA, 9.99479);
    $hold(negedge VA, A_N, 11.2891);
  endspecify
endmodule

// split_x1: splitter, a static dual-rail source sized for quiet edges
module split_x1 (A, Y, Y_N);
  input A;
  output Y, Y_N;
  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (0.394156, 0.39608);
    (A => Y_N) = (0.64406, 0.315999);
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
    (VA => Y) = (0.28377, 0.29804);
    (A1 => Y) = (0.199832, 0.51844);
    (A2 => Y) = (0.1928, 0.4639);
    (B => Y) = (0.2655, 0.51355);
    (VA => Y_N) = (0.25923, 0.25969);
    (A1 => Y_N) = (0.21149, 0.528995);
    (A2 => Y_N) = (0.21763, 0.530777);
    (B => Y_N) = (0.19832, 0.463865);
    $setup(A1, posedge VA, 8.33073);
    $hold(negedge VA, A1, 8.33073);
    $setup(A1_N, posedge VA, 8.33073);
    $hold(negedge VA, A1_N, 8.33073);
    $setup(A2, posedge VA, 8.51562);
    $hold(negedge VA, A2, 8.33073);
    $setup(A2_N, posedge VA, 8.51562);
    $hold(negedge VA, A2_N, 8.33073);
    $setup(B, posedge VA, 8.14583);
    $hold(negedge VA, B, 8.70052);
    $setup(B_N, posedge VA, 8.14583);
    $hold(negedge VA, B_N, 8.70052);
  endspecify
endmodule
