/* A library without sg13g2_buf cells, for the comparison buffer tests. */
library (buffers_none) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
