/* A small typ Liberty of adamp_x1 for the specify tests. Each delay is its table's number plus
   row / 10 plus column / 100, so the entry that a Verilog delay took can be read off it. The entries
   that the specify block names, 10 ns VA, 0.5 ns data and the rated load of 0.5 pF, are not
   in the first row or column, and the constraints' first VA column is not their largest. */
library (adamp_x1_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_adamp_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 200");
    index_2 ("0.001, 0.25, 0.5, 1");
  }
  lu_table_template (delay_adamp_x1_data) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5, 200");
    index_2 ("0.001, 0.25, 0.5, 1");
  }
  lu_table_template (constraint_adamp_x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 10, 200");
    index_2 ("10, 200");
  }
  cell (adamp_x1) {
    area : 21.7728;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "VA";
        timing_type : setup_rising;
        rise_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.5, 9", "0.9, 9.5", "2.5, 12");
        }
        fall_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.6, 8", "1.4, 30", "3, 40");
        }
      }
      timing () {
        related_pin : "VA";
        timing_type : hold_falling;
        rise_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.1, 7", "0.6, 8", "1.5, 20");
        }
        fall_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.2, 6", "0.3, 9", "1.2, 21");
        }
      }
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "VA";
        timing_type : setup_rising;
        rise_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.6, 8", "1.1, 30", "3, 40");
        }
        fall_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.5, 9", "0.7, 9.5", "2.5, 12");
        }
      }
      timing () {
        related_pin : "VA";
        timing_type : hold_falling;
        rise_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.2, 6", "0.2, 9", "1.2, 21");
        }
        fall_constraint (constraint_adamp_x1) {
          index_1 ("1, 10, 200");
          index_2 ("10, 200");
          values ("0.1, 7", "0.45, 8", "1.5, 20");
        }
      }
    }
    pin (VA) {
      direction : "input";
      clock : true;
      capacitance : 0.03;
    }
    pin (Y) {
      direction : "output";
      function : "VA & A";
      max_capacitance : 1;
      timing () {
        related_pin : "VA";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_adamp_x1) {
          index_1 ("5, 10, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("1.11, 1.12, 1.13, 1.14", "1.21, 1.22, 1.23, 1.24", "1.31, 1.32, 1.33, 1.34");
        }
        rise_transition (delay_adamp_x1) {
          index_1 ("5, 10, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("11.11, 11.12, 11.13, 11.14", "11.21, 11.22, 11.23, 11.24", "11.31, 11.32, 11.33, 11.34");
        }
        cell_fall (delay_adamp_x1) {
          index_1 ("5, 10, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("2.11, 2.12, 2.13, 2.14", "2.21, 2.22, 2.23, 2.24", "2.31, 2.32, 2.33, 2.34");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_adamp_x1_data) {
          index_1 ("0.02, 0.5, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("5.11, 5.12, 5.13, 5.14", "5.21, 5.22, 5.23, 5.24", "5.31, 5.32, 5.33, 5.34");
        }
        cell_fall (delay_adamp_x1_data) {
          index_1 ("0.02, 0.5, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("6.11, 6.12, 6.13, 6.14", "6.21, 6.22, 6.23, 6.24", "6.31, 6.32, 6.33, 6.34");
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "VA & A_N";
      max_capacitance : 1;
      timing () {
        related_pin : "VA";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_adamp_x1) {
          index_1 ("5, 10, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("3.11, 3.12, 3.13, 3.14", "3.21, 3.22, 3.23, 3.24", "3.31, 3.32, 3.33, 3.34");
        }
        cell_fall (delay_adamp_x1) {
          index_1 ("5, 10, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("4.11, 4.12, 4.13, 4.14", "4.21, 4.22, 4.23, 4.24", "4.31, 4.32, 4.33, 4.34");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_adamp_x1_data) {
          index_1 ("0.02, 0.5, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("7.11, 7.12, 7.13, 7.14", "7.21, 7.22, 7.23, 7.24", "7.31, 7.32, 7.33, 7.34");
        }
        cell_fall (delay_adamp_x1_data) {
          index_1 ("0.02, 0.5, 200");
          index_2 ("0.001, 0.25, 0.5, 1");
          values ("8.11, 8.12, 8.13, 8.14", "8.21, 8.22, 8.23, 8.24", "8.31, 8.32, 8.33, 8.34");
        }
      }
    }
  }
}
