library (ibcells_typ_1p20V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 27.0;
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
  cell (ib_test_nand2_1) {
    area : 3.0;
    cell_leakage_power : 20;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 15;
      when : "!A&B";
    }
    leakage_power () {
      value : 12;
      when : "A&!B";
    }
    leakage_power () {
      value : 43;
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
            "0.02, 0.04", \
            "0.04, 0.06" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.02, 0.04", \
            "0.04, 0.06" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.03, 0.05", \
            "0.05, 0.07" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.06, 0.08", \
            "0.08, 0.1" \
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
            "0.8, 0.9", \
            "0.9, 1" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.8, 0.9", \
            "0.9, 1" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.8, 0.9", \
            "0.9, 1" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.8, 0.9", \
            "0.9, 1" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.04, 0.06", \
            "0.06, 0.08" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.05, 0.07", \
            "0.07, 0.09" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.035, 0.045", \
            "0.045, 0.055" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.02, 0.03", \
            "0.03, 0.04" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.001, 0.002", \
            "0.002, 0.003" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.003, 0.004", \
            "0.004, 0.005" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.002, 0.003", \
            "0.003, 0.004" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ( \
            "0.0005, 0.001", \
            "0.001, 0.0015" \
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
