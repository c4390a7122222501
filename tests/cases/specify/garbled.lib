library (ibtest_typ_1p20V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0766, 0.1766, 0.4");
    index_2 ("0.0015, 0.0215, 0.06");
  }
  cell (ib_nand2_1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.0766, 0.1766, 0.4");
          index_2 ("0.0015, 0.0215, 0.06");
          values ( \
            "0.1, 0.2, 0.4", \
            "0.15, 0.262, 0.47", \
            "0.3, 0.41, 0.62" \
          ;
        }
      }
    }
  }
}
