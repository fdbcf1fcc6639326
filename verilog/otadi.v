// otadi behavioural models. Written by otadi.verilog from the circuit descriptions.
`timescale 1ns/1ps
// adamp_x1: adiabatic amplifier, T-gates 1 um / 2 um
module adamp_x1 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & ~(A ^ A_N);
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);
endmodule

// adamp_x4: adiabatic amplifier, T-gates 4 um / 8 um
module adamp_x4 (A, A_N, VA, Y, Y_N);
  input A, A_N, VA;
  output Y, Y_N;

  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).
  wire illegal = VA & ~(A ^ A_N);
  assign Y = illegal ? 1'bx : (VA & A);
  assign Y_N = illegal ? 1'bx : (VA & A_N);
endmodule
