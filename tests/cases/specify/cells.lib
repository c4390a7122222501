library (ibtest_typ_1p20V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0766, 0.1766, 0.4");
    index_2 ("0.0015, 0.0215, 0.06");
  }
  lu_table_template (delay_load_first_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.0015, 0.0215, 0.06");
    index_2 ("0.0766, 0.1766, 0.4");
  }
  cell (ib_nand2_1) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.91, 0.92, 0.93", \
            "0.94, 0.95, 0.96", \
            "0.97, 0.98, 0.99" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.1, 0.25", \
            "0.03, 0.11, 0.26", \
            "0.05, 0.12, 0.27" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.81, 0.82, 0.83", \
            "0.84, 0.85, 0.86", \
            "0.87, 0.88, 0.89" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.08, 0.2", \
            "0.03, 0.09, 0.21", \
            "0.05, 0.1, 0.22" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.1, 0.2, 0.4", \
            "0.15, 0.262, 0.47", \
            "0.3, 0.41, 0.62" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.1, 0.25", \
            "0.03, 0.11, 0.26", \
            "0.05, 0.12, 0.27" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.08, 0.12, 0.25", \
            "0.1, 0.16, 0.29", \
            "0.15, 0.21, 0.34" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.08, 0.2", \
            "0.03, 0.09, 0.21", \
            "0.05, 0.1, 0.22" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.08, 0.12, 0.25", \
            "0.1, 0.16, 0.29", \
            "0.15, 0.21, 0.34" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.1, 0.25", \
            "0.03, 0.11, 0.26", \
            "0.05, 0.12, 0.27" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.1, 0.2, 0.4", \
            "0.15, 0.262, 0.47", \
            "0.3, 0.41, 0.62" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.08, 0.2", \
            "0.03, 0.09, 0.21", \
            "0.05, 0.1, 0.22" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.71, 0.72, 0.73", \
            "0.74, 0.75, 0.76", \
            "0.77, 0.78, 0.79" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.1, 0.25", \
            "0.03, 0.11, 0.26", \
            "0.05, 0.12, 0.27" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.61, 0.62, 0.63", \
            "0.64, 0.65, 0.66", \
            "0.67, 0.68, 0.69" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.02, 0.08, 0.2", \
            "0.03, 0.09, 0.21", \
            "0.05, 0.1, 0.22" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (ib_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_load_first_3x3) {
          index_1 ("0.0015, 0.0215, 0.06");
          index_2 ("0.0766, 0.1766, 0.4");
          values ( \
            "0.05, 0.07, 0.12", \
            "0.09, 0.118, 0.17", \
            "0.15, 0.18, 0.24" \
          );
        }
        rise_transition (delay_load_first_3x3) {
          index_1 ("0.0015, 0.0215, 0.06");
          index_2 ("0.0766, 0.1766, 0.4");
          values ( \
            "0.02, 0.03, 0.05", \
            "0.1, 0.11, 0.12", \
            "0.25, 0.26, 0.27" \
          );
        }
        cell_fall (delay_load_first_3x3) {
          index_1 ("0.0015, 0.0215, 0.06");
          index_2 ("0.0766, 0.1766, 0.4");
          values ( \
            "0.04, 0.065, 0.1", \
            "0.062, 0.09, 0.13", \
            "0.1, 0.13, 0.18" \
          );
        }
        fall_transition (delay_load_first_3x3) {
          index_1 ("0.0015, 0.0215, 0.06");
          index_2 ("0.0766, 0.1766, 0.4");
          values ( \
            "0.02, 0.03, 0.05", \
            "0.08, 0.09, 0.1", \
            "0.2, 0.21, 0.22" \
          );
        }
      }
    }
  }
}
