// Rails from a flip-flop's Q and Q_N, from constants, from one rail twice and from a port.
module rails_other (clk, a, VA, VP, y, y_n, u, u_n, v, v_n, w, w_n);
  input clk, a, VA, VP;
  output y, y_n, u, u_n, v, v_n, w, w_n;
  wire q, q_n, a_t, a_f;
  sg13g2_dfrbp_1 flop (.CLK(clk), .RESET_B(a), .D(a), .Q(q), .Q_N(q_n));
  split_x1 split_a (.A(a), .Y(a_t), .Y_N(a_f));
  adamp_x1 from_flop (.A(q), .A_N(q_n), .Y(y), .Y_N(y_n), .VA(VA));
  adamp_x1 from_constants (.A(1'b1), .A_N(1'b0), .Y(u), .Y_N(u_n), .VA(VA));
  adamp_x1 from_one_rail (.A(a_t), .A_N(a_t), .Y(v), .Y_N(v_n), .VA(VA));
  adamp_x1 from_port (.A(a_t), .A_N(a), .Y(w), .Y_N(w_n), .VA(VA));
endmodule
