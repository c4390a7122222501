library (garbled_semicolon) {
  cell (kit_nand2) {
    pin (A) { direction : "input" capacitance : 0.002 }
    pin (B) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!(A*B)"; }
  }
}
