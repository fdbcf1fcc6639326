/* Constraint tables of adamp_x4 for tests/test_setup_hold.py, each entry distinct. */
library (setup_hold_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  cell (adamp_x4) {
    area : 48.9888;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "VA";
        timing_type : setup_rising;
        rise_constraint (constraint_adamp_x4) {
          index_1 ("1, 10, 50");
          index_2 ("10, 25, 50");
          values ( \
            "11, 12, 13", \
            "21, 22, 23.5", \
            "31, 32, 33" \
          );
        }
        fall_constraint (constraint_adamp_x4) {
          index_1 ("1, 10, 50");
          index_2 ("10, 25, 50");
          values ( \
            "51, 52, 53", \
            "61, 62, 63.5", \
            "71, 72, 73" \
          );
        }
      }
      timing () {
        related_pin : "VA";
        timing_type : hold_falling;
        rise_constraint (constraint_adamp_x4) {
          index_1 ("1, 10, 50");
          index_2 ("10, 25, 50");
          values ( \
            "1.1, 1.2, 1.3", \
            "2.1, 2.2, 2.35", \
            "3.1, 3.2, 3.3" \
          );
        }
        fall_constraint (constraint_adamp_x4) {
          index_1 ("1, 10, 50");
          index_2 ("10, 25, 50");
          values ( \
            "5.1, 5.2, 5.3", \
            "6.1, 6.2, 6.35", \
            "7.1, 7.2, 7.3" \
          );
        }
      }
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "VA";
        timing_type : setup_rising;
        rise_constraint (constraint_adamp_x4) {
          index_1 ("1, 10, 50");
          index_2 ("10, 25, 50");
          values ( \
            "91, 92, 93", \
            "94, 95, 96", \
            "97, 98, 99" \
          );
        }
      }
    }
  }
}
