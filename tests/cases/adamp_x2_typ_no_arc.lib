/* adamp_x2_typ.lib without Y_N's arcs. */
library (adamp_x2_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_adamp_x2_data) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 50, 200");
    index_2 ("0.25, 0.5, 1");
  }
  cell (adamp_x2) {
    area : 29.0304;
    pin (A) {
      direction : "input";
      capacitance : 0.012;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.012;
    }
    pin (VA) {
      direction : "input";
      clock : true;
      capacitance : 0.05;
    }
    pin (Y) {
      direction : "output";
      function : "VA & A";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_adamp_x2_data) {
          index_1 ("5, 50, 200");
          index_2 ("0.25, 0.5, 1");
          values ("0.9, 1.4, 2.2", "-2.3, -0.0566, 3.1", "-20.4, -15.9, -9.5");
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "VA & A_N";
      max_capacitance : 2;
    }
  }
}
