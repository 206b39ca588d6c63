/* The transparent latch form of DOM_OR4 and DOM_AND2, which the fallen-data test must refuse: with data_in equal to the bare function, Y falls with the data while CLK is high. */
library (transparent_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (DOM_OR4) {
    area : 21.7728;
    pin (A) { direction : input; capacitance : 0.0024; }
    pin (B) { direction : input; capacitance : 0.0024; }
    pin (C) { direction : input; capacitance : 0.0024; }
    pin (D) { direction : input; capacitance : 0.0024; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0024; }
    latch ("IQ", "IQN") { enable : "CLK"; data_in : "A | B | C | D"; clear : "!CLK"; }
    pin (Y) { direction : output; function : "IQ"; }
  }
  cell (DOM_AND2) {
    area : 19.3536;
    pin (A) { direction : input; capacitance : 0.0024; }
    pin (B) { direction : input; capacitance : 0.0024; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0024; }
    latch ("IQ", "IQN") { enable : "CLK"; data_in : "A & B"; clear : "!CLK"; }
    pin (Y) { direction : output; function : "IQ"; }
  }
}
