library (kit_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125.0;
  nom_voltage : 1.08;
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
    cell_leakage_power : 120;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_2x2) {
          values ( \
            "0.06, 0.1", \
            "0.1, 0.14" \
          );
        }
        rise_transition (TIMING_2x2) {
          values ( \
            "0.08, 0.12", \
            "0.12, 0.16" \
          );
        }
        cell_fall (TIMING_2x2) {
          values ( \
            "0.04, 0.08", \
            "0.08, 0.12" \
          );
        }
        fall_transition (TIMING_2x2) {
          values ( \
            "0.06, 0.1", \
            "0.1, 0.14" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise (TIMING_2x2) {
          values ( \
            "0.1, 0.14", \
            "0.14, 0.18" \
          );
        }
        rise_transition (TIMING_2x2) {
          values ( \
            "0.08, 0.12", \
            "0.12, 0.16" \
          );
        }
        cell_fall (TIMING_2x2) {
          values ( \
            "0.04, 0.08", \
            "0.08, 0.12" \
          );
        }
        fall_transition (TIMING_2x2) {
          values ( \
            "0.06, 0.1", \
            "0.1, 0.14" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (TIMING_2x2) {
          values ( \
            "0.14, 0.18", \
            "0.18, 0.22" \
          );
        }
        rise_transition (TIMING_2x2) {
          values ( \
            "0.16, 0.2", \
            "0.2, 0.24" \
          );
        }
        cell_fall (TIMING_2x2) {
          values ( \
            "0.04, 0.08", \
            "0.08, 0.12" \
          );
        }
        fall_transition (TIMING_2x2) {
          values ( \
            "0.06, 0.1", \
            "0.1, 0.14" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ( \
            "0.008, 0.012", \
            "0.008, 0.012" \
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
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A&B";
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ( \
            "0.012, 0.016", \
            "0.016, 0.02" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.002, 0.002", \
            "0.002, 0.002" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          values ( \
            "0.014, 0.018", \
            "0.018, 0.022" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.002, 0.002", \
            "0.002, 0.002" \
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
    cell_leakage_power : 40;
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ( \
            "0.006, 0.006", \
            "0.006, 0.006" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.004, 0.008", \
            "0.008, 0.012" \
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
