/* one nand4 cell written with space as AND */
library (pick_first) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  cell (kit_nand4_b) {
    area : 1.0;
    pin (A, B) {
      direction : input;
    }
    pin (C) { direction : "input"; }
    pin (D) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A B \
C D)";
    }
  }
}
