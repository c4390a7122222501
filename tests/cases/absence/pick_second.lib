library (pick_second) {
  // one nand4 cell written with postfix inversion and '+'
  cell ("kit_nand4_a") {
    pin (D) { direction : "input"; }
    pin (C) { direction : "input"; }
    pin (B) { direction : "input"; }
    pin (A) { direction : "input"; }
    pin (Y) {
      direction : "output"
      function : "A' + B' + C' + D'"
    }
  }
}
