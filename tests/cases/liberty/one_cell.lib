library (one_cell) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (buffer_cell) {
    area : 2.5; /* um2 */
    leakage_power () {
      value : 10.5;
      when : "!A";
    }
    leakage_power () {
      value : 20.25;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023" \
          );
        }
      }
    }
  }
}
