// otadi behavioural models. Written by otadi.verilog from the circuit descriptions.
`timescale 1ns/1ps
// adamp_x1: adiabatic amplifier, T-gates 1 um / 2 um
module adamp_x1 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & (~(A ^ A_N));
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);
endmodule

// adamp_x4: adiabatic amplifier, T-gates 4 um / 8 um
module adamp_x4 (A, A_N, VA, Y, Y_N);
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
endmodule
