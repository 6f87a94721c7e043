library (small) {
  cell (buf) {
    pin (A) { direction : "input"; }
    pin (X) { direction : "output"; function : "A"; }
  }
  cell (and2) {
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
    pin (X) { direction : "output"; function : "(A&B)"; }
  }
  cell (dff) {
    ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : "input"; clock : true; }
    pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
    pin (Q) { direction : "output"; function : "IQ"; }
  }
  cell (latch) {
    latch (IQ,IQN) { data_in : "D"; enable : "GATE"; }
    pin (D) { direction : "input"; }
    pin (GATE) { direction : "input"; }
    pin (Q) { direction : "output"; function : "IQ"; }
  }
}
