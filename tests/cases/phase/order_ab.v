// Two drivers on one net and two undriven nets with two loads each; order_ba.v lists the instances in reverse.
module order (a, b, VA, VP, y, y_n, u, u_n, v, v_n);
  input a, b, VA, VP;
  output y, y_n, u, u_n, v, v_n;
  wire t, a_f, b_f, w_t, w_f;
  split_x1 split_a (.A(a), .Y(t), .Y_N(a_f));
  split_x1 split_b (.A(b), .Y(t), .Y_N(b_f));
  adamp_x4 drive_a (.A(t), .A_N(a_f), .Y(y), .Y_N(y_n), .VA(VA));
  adamp_x4 drive_b (.A(w_t), .A_N(w_f), .Y(u), .Y_N(u_n), .VA(VA));
  adamp_x1 drive_c (.A(w_t), .A_N(t), .Y(v), .Y_N(v_n), .VA(VA));
endmodule
