/* VA arc of adamp_x4 for tests/test_hand.py, each entry distinct. */
library (hand_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  cell (adamp_x4) {
    area : 48.9888;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (VA) {
      direction : "input";
      clock : true;
      capacitance : 0.03;
    }
    pin (Y) {
      direction : "output";
      function : "VA & A";
      timing () {
        related_pin : "VA";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_adamp_x4) {
          index_1 ("10, 50");
          index_2 ("1, 2");
          values ( \
            "1.1, 2.1", \
            "1.5, 2.5" \
          );
        }
        cell_fall (delay_adamp_x4) {
          index_1 ("10, 50");
          index_2 ("1, 2");
          values ( \
            "1.2, 2.2", \
            "1.6, 2.6" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_adamp_x4_data) {
          index_1 ("10, 50");
          index_2 ("1, 2");
          values ( \
            "9.1, 9.2", \
            "9.3, 9.4" \
          );
        }
        cell_fall (delay_adamp_x4_data) {
          index_1 ("10, 50");
          index_2 ("1, 2");
          values ( \
            "9.5, 9.6", \
            "9.7, 9.8" \
          );
        }
      }
      internal_power () {
        related_pin : "VA";
        rise_power (power_adamp_x4) {
          index_1 ("10, 50");
          index_2 ("1, 2");
          values ( \
            "0.8, 1.6", \
            "0.75, 1.5" \
          );
        }
        fall_power (power_adamp_x4) {
          index_1 ("10, 50");
          index_2 ("1, 2");
          values ( \
            "-0.7, -1.3", \
            "-0.73, -1.42" \
          );
        }
      }
    }
  }
}
