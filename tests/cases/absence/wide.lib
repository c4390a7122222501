library (wide) {
  cell (kit_and8) {
    pin (I0, I1, I2, I3, I4, I5, I6, I7) { direction : "input"; }
    pin (X) { direction : "output"; function : "I0*I1*I2*I3*I4*I5*I6*I7"; }
  }
  cell (kit_and9) {
    pin (I0, I1, I2, I3, I4, I5, I6, I7, I8) { direction : "input"; }
    pin (X) { direction : "output"; function : "I0*I1*I2*I3*I4*I5*I6*I7*I8"; }
  }
}
