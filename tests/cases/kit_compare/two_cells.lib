library (two_cells) {
  leakage_power_unit : "1pW";
  cell (TEST_DOM_OR2) {
    area : 4.0;
    leakage_power () {
      value : 10.0;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 20.0;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 30.0;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 14.0;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 40.0;
      when : "CLK&!Y";
    }
    leakage_power () {
      value : 50.0;
      when : "CLK&Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A | B) | IQ";
      clear : "!CLK";
    }
    pin (Y) {
      direction : "output";
      function : "IQ";
    }
  }
  cell (TEST_AND2) {
    area : 2.0;
    leakage_power () {
      value : 1.0;
      when : "!A&!B";
    }
    leakage_power () {
      value : 2.0;
      when : "!A&B";
    }
    leakage_power () {
      value : 3.0;
      when : "A&!B";
    }
    leakage_power () {
      value : 4.0;
      when : "A&B";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "(A*B)";
    }
  }
}
