library (garbled_hash) {
  cell (kit_nand2) {
    pin (A) { direction : "input"; }
    # pin (B) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!(A*B)"; }
  }
}
