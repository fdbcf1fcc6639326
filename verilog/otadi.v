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
    (VA => Y) = (1.43014, 1.50441);
    (A => Y) = (0.685177, 3.01757);
    (VA => Y_N) = (1.42976, 1.50408);
    (A_N => Y_N) = (0.685578, 3.02349);
    $setup(A, posedge VA, 9.68485);
    $hold(negedge VA, A, 10.4118);
    $setup(A_N, posedge VA, 9.68485);
    $hold(negedge VA, A_N, 10.4118);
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

  specify
    (VA => Y) = (1.43475, 1.50808);
    (A => Y) = (0.690195, 3.62435);
    (VA => Y_N) = (1.43457, 1.50789);
    (A_N => Y_N) = (0.690466, 3.63012);
    $setup(A, posedge VA, 9.69672);
    $hold(negedge VA, A, 10.4337);
    $setup(A_N, posedge VA, 9.69672);
    $hold(negedge VA, A_N, 10.4337);
  endspecify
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
    (VA => Y) = (1.44449, 1.51707);
    (A => Y) = (0.699786, 3.65667);
    (VA => Y_N) = (1.44442, 1.51638);
    (A_N => Y_N) = (0.700038, 3.66164);
    $setup(A, posedge VA, 9.68353);
    $hold(negedge VA, A, 10.4238);
    $setup(A_N, posedge VA, 9.68353);
    $hold(negedge VA, A_N, 10.4238);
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

  specify
    (VA => Y) = (1.46685, 1.536);
    (A => Y) = (0.719865, 3.66679);
    (VA => Y_N) = (1.46629, 1.5361);
    (A_N => Y_N) = (0.720185, 3.67342);
    $setup(A, posedge VA, 9.65032);
    $hold(negedge VA, A, 10.4013);
    $setup(A_N, posedge VA, 9.65032);
    $hold(negedge VA, A_N, 10.4013);
  endspecify
endmodule

// split_x1: splitter, a static dual-rail source sized for quiet edges
module split_x1 (A, Y, Y_N);
  input A;
  output Y, Y_N;
  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (0.647135, 0.57515);
    (A => Y_N) = (0.92312, 0.472493);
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
    (VA => Y) = (0.33187, 0.34423);
    (A1 => Y) = (0.219422, 0.5669);
    (A2 => Y) = (0.218915, 0.51174);
    (B => Y) = (0.286581, 0.56086);
    (VA => Y_N) = (0.30748, 0.307);
    (A1 => Y_N) = (0.2306, 0.577858);
    (A2 => Y_N) = (0.23629, 0.58003);
    (B => Y_N) = (0.22448, 0.514285);
    $setup(A1, posedge VA, 8.39127);
    $hold(negedge VA, A1, 8.39944);
    $setup(A1_N, posedge VA, 8.39127);
    $hold(negedge VA, A1_N, 8.39944);
    $setup(A2, posedge VA, 8.45731);
    $hold(negedge VA, A2, 8.44439);
    $setup(A2_N, posedge VA, 8.45731);
    $hold(negedge VA, A2_N, 8.44439);
    $setup(B, posedge VA, 8.27557);
    $hold(negedge VA, B, 8.79565);
    $setup(B_N, posedge VA, 8.27557);
    $hold(negedge VA, B_N, 8.79565);
  endspecify
endmodule
