// Gate-level bench of bus8 through two power-clock cycles.
`timescale 1ns/1ps
module bus8_tb;
  // Edges stand at the 50% crossings of linear ramps of 20 ns full (12 ns transition).
  // VA rises one full ramp after VP, so VP has finished its rise when VA starts, and VP
  // falls one full ramp after VA. Times are in ns from the start of each cycle.
  parameter real FULL_RAMP = 20.0;
  parameter real VP_RISE = 0.0;
  parameter real VA_RISE = VP_RISE + FULL_RAMP;
  parameter real VA_FALL = VA_RISE + 2.0 * FULL_RAMP;
  parameter real VP_FALL = VA_FALL + FULL_RAMP;
  // The clock edge sits in the VP-low window, clear of ao21_x1's hold after VP falls
  // and of its setup before the next VP rise.
  parameter real CLOCK = VP_FALL + 2.0 * FULL_RAMP;
  parameter real PERIOD = 160.0;
  // Outputs are taken as settled this long after a VA edge, above the longest path delay
  // of the otadi models (3.67 ns). Any later change of an output is reported.
  parameter real SETTLE = 5.0;
  // Each window is sampled this long before its closing edge.
  parameter real SAMPLE = 1.0;

  reg clk, rst_n, en, tst, VA, VP;
  reg [7:0] d;
  wire [7:0] y, y_n;

  bus8 dut (.clk(clk), .rst_n(rst_n), .d(d), .en(en), .tst(tst), .VA(VA), .VP(VP), .y(y), .y_n(y_n));

  reg [7:0] data [1:2];
  reg enable [1:2];
  reg test [1:2];

  reg [7:0] want, want_n;
  reg [8*9:1] phase;
  integer cycle, pair, checks, mismatches, changes;
  real start, va_edge;

  task at(input real time_in_cycle);
    if (start + time_in_cycle < $realtime)
      $fatal(1, "schedule runs backwards");
    else
      #(start + time_in_cycle - $realtime);
  endtask

  // Every pair against the registered value while VA is high, else against 0 on both rails
  task window(input [8*9:1] name, input real closes, input on);
    begin
      phase = name;
      at(closes - SAMPLE);
      for (pair = 0; pair < 8; pair = pair + 1) begin
        checks = checks + 1;
        if (y[pair] !== (on & want[pair]) || y_n[pair] !== (on & want_n[pair]))
          mismatches = mismatches + 1;
        $display("check cycle=%0d phase=%0s t=%0.3f vp=%b va=%b d=%b en=%b tst=%b pair=%0d y=%b y_n=%b want=%b%b",
                 cycle, phase, $realtime, VP, VA, data[cycle], enable[cycle], test[cycle], pair,
                 y[pair], y_n[pair], on & want[pair], on & want_n[pair]);
      end
      at(closes);
    end
  endtask

  always @(VA)
    va_edge = $realtime;

  always @(y or y_n)
    if ($realtime >= va_edge + SETTLE) begin
      changes = changes + 1;
      $display("change cycle=%0d phase=%0s t=%0.3f y=%b y_n=%b", cycle, phase, $realtime, y, y_n);
    end

  initial begin
    data[1] = 8'b1100_1010; enable[1] = 1'b1; test[1] = 1'b0;
    data[2] = 8'b0110_1010; enable[2] = 1'b0; test[2] = 1'b1;
    checks = 0; mismatches = 0; changes = 0; cycle = 0; phase = "reset";
    clk = 0; rst_n = 0; d = 0; en = 0; tst = 0; VP = 0; VA = 0;

    // Reset released, then the data of each cycle clocked in while VP and VA are low
    start = 0.0;
    at(CLOCK - FULL_RAMP);
    rst_n = 1;
    for (cycle = 1; cycle <= 2; cycle = cycle + 1) begin
      start = (cycle - 1) * PERIOD;
      phase = "clock";
      at(CLOCK - 0.5 * FULL_RAMP);
      d = data[cycle]; en = enable[cycle]; tst = test[cycle];
      at(CLOCK);
      clk = 1;
      want = (data[cycle] & {8{enable[cycle]}}) | ({8{test[cycle]}} & {data[cycle][0], data[cycle][7:1]});
      want_n = ~want;
      at(CLOCK + 0.5 * FULL_RAMP);
      clk = 0;

      start = cycle * PERIOD;
      window("low", VP_RISE, 1'b0);
      VP = 1;
      window("vp", VA_RISE, 1'b0);
      VA = 1;
      window("va", VA_FALL, 1'b1);
      VA = 0;
      window("va_fallen", VP_FALL, 1'b0);
      VP = 0;
      window("vp_fallen", CLOCK - 0.5 * FULL_RAMP, 1'b0);
    end

    $display("summary checks=%0d mismatches=%0d changes=%0d", checks, mismatches, changes);
    $finish(0);
  end
endmodule
