library (kit_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  lu_table_template (TIMING_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.005, 0.015");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.005, 0.015");
  }
  cell (sg13g2_nand2_1) {
    area : 7.26;
    cell_leakage_power : 30;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_2x2) {
          values ( \
            "0.03, 0.05", \
            "0.05, 0.07" \
          );
        }
        rise_transition (TIMING_2x2) {
          values ( \
            "0.04, 0.06", \
            "0.06, 0.08" \
          );
        }
        cell_fall (TIMING_2x2) {
          values ( \
            "0.02, 0.04", \
            "0.04, 0.06" \
          );
        }
        fall_transition (TIMING_2x2) {
          values ( \
            "0.03, 0.05", \
            "0.05, 0.07" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise (TIMING_2x2) {
          values ( \
            "0.05, 0.07", \
            "0.07, 0.09" \
          );
        }
        rise_transition (TIMING_2x2) {
          values ( \
            "0.04, 0.06", \
            "0.06, 0.08" \
          );
        }
        cell_fall (TIMING_2x2) {
          values ( \
            "0.02, 0.04", \
            "0.04, 0.06" \
          );
        }
        fall_transition (TIMING_2x2) {
          values ( \
            "0.03, 0.05", \
            "0.05, 0.07" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (TIMING_2x2) {
          values ( \
            "0.07, 0.09", \
            "0.09, 0.11" \
          );
        }
        rise_transition (TIMING_2x2) {
          values ( \
            "0.08, 0.1", \
            "0.1, 0.12" \
          );
        }
        cell_fall (TIMING_2x2) {
          values ( \
            "0.02, 0.04", \
            "0.04, 0.06" \
          );
        }
        fall_transition (TIMING_2x2) {
          values ( \
            "0.03, 0.05", \
            "0.05, 0.07" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ( \
            "0.004, 0.006", \
            "0.004, 0.006" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.001, 0.002", \
            "0.002, 0.003" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.003;
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.07;
    cell_leakage_power : 25;
    pin (X) {
      direction : "output";
      function : "A&B";
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ( \
            "0.006, 0.008", \
            "0.008, 0.01" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          values ( \
            "0.007, 0.009", \
            "0.009, 0.011" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0028;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0029;
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.44;
    cell_leakage_power : 10;
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ( \
            "0.003, 0.003", \
            "0.003, 0.003" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.002, 0.004", \
            "0.004, 0.006" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0035;
    }
  }
}
