library (ibcells_slow_1p08V_125C) {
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
  cell (ib_test_nand2_1) {
    area : 3.0;
    cell_leakage_power : 80;
    leakage_power () {
      value : 40;
      when : "!A&!B";
    }
    leakage_power () {
      value : 60;
      when : "!A&B";
    }
    leakage_power () {
      value : 48;
      when : "A&!B";
    }
    leakage_power () {
      value : 172;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.04, 0.08", \
            "0.08, 0.12" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.04, 0.08", \
            "0.08, 0.12" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.06, 0.1", \
            "0.1, 0.14" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.12, 0.16", \
            "0.16, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "1.6, 1.8", \
            "1.8, 2" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "1.6, 1.8", \
            "1.8, 2" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "1.6, 1.8", \
            "1.8, 2" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "1.6, 1.8", \
            "1.8, 2" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.08, 0.12", \
            "0.12, 0.16" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.1, 0.14", \
            "0.14, 0.18" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.07, 0.09", \
            "0.09, 0.11" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.04, 0.06", \
            "0.06, 0.08" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.002, 0.004", \
            "0.004, 0.006" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.006, 0.008", \
            "0.008, 0.01" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.004, 0.006", \
            "0.006, 0.008" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.001, 0.002", \
            "0.002, 0.003" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0024;
    }
  }
}
