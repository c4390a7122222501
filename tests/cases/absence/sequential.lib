library (sequential) {
  cell (kit_dff) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : "input"; clock : true; }
    pin (D) { direction : "input"; }
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (Q_N) { direction : "output"; function : "IQN"; }
  }
  cell (kit_icg) {
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) { direction : "internal"; internal_node : "int_GATE"; }
    pin (CLK) { direction : "input"; }
    pin (GATE) { direction : "input"; }
    pin (GCLK) { direction : "output"; state_function : "CLK * int_GATE"; }
  }
  cell (kit_ebuf) {
    pin (A) { direction : "input"; }
    pin (TE_B) { direction : "input"; }
    pin (Z) { direction : "output"; function : "A"; three_state : "TE_B"; }
  }
  cell (kit_nand2) {
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!(A&B)"; }
  }
}
