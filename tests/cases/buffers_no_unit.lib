library (buffers_no_unit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (sg13g2_buf_2) {
    area : 9.072;
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.6;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
