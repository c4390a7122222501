library (garbled_value) {
  cell (kit_nand2) {
    pin (A) { direction : ; }
    pin (B) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!(A*B)"; }
  }
}
