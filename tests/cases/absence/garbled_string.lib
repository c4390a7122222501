library (garbled_string) {
  cell (kit_inv) {
    pin (A) { direction : "input; }
  }
}
