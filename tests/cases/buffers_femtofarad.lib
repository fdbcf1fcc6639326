/* The kit's buf_4 and buf_8 limits in femtofarad, for the comparison buffer tests. */
library (buffers_femtofarad) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ns";
  cell (sg13g2_buf_8) {
    area : 23.5872;
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 2400;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_buf_4) {
    area : 14.5152;
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 1200;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
