// Truth table of the adamp_x1 and adamp_x4 models, one line per cell and input vector.
`timescale 1ns/1ps
module adamp_model_tb;
  reg a, a_n, va;
  wire y_x1, y_n_x1, y_x4, y_n_x4;
  integer vector;

  adamp_x1 x1 (.A(a), .A_N(a_n), .VA(va), .Y(y_x1), .Y_N(y_n_x1));
  adamp_x4 x4 (.A(a), .A_N(a_n), .VA(va), .Y(y_x4), .Y_N(y_n_x4));

  initial begin
    for (vector = 0; vector < 8; vector = vector + 1) begin
      {va, a, a_n} = vector[2:0];
      #1;
      $display("adamp_x1 A=%b A_N=%b VA=%b Y=%b Y_N=%b", a, a_n, va, y_x1, y_n_x1);
      $display("adamp_x4 A=%b A_N=%b VA=%b Y=%b Y_N=%b", a, a_n, va, y_x4, y_n_x4);
    end
    $display("vectors %0d", vector);
  end
endmodule
