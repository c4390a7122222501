library (crosscheck_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.011");
  }
  lu_table_template (delay_2x2_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.011");
    index_2 ("0.01, 0.05");
  }
  cell (case_nand2) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.011");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.60" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.011");
          values ( \
            "0.05, 0.15", \
            "0.25, 0.45" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        /* Load first, so that the reader must follow the template's variables */
        cell_rise (delay_2x2_load_first) {
          index_1 ("0.001, 0.011");
          index_2 ("0.01, 0.05");
          values ( \
            "0.10, 0.30", \
            "0.20, 0.60" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.011");
          values ( \
            "0.05, 0.15", \
            "0.25, 0.45" \
          );
        }
      }
    }
  }
}
