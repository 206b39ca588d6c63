library (small) {
  leakage_power_unit : "1nW";
  cell (INV_X1) {
    leakage_power () {
      value : 0.003;
      when : "!A";
    }
    leakage_power () {
      value : 0.007;
      when : "A";
    }
  }
  cell (DOM_AND2) {
    leakage_power () {
      value : 0.011;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 0.013;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 0.017;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 0.019;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 0.029;
      when : "A&B&CLK";
    }
  }
  cell (TAP) {
    area : 2.42;
  }
  cell (FILL2) {
    area : 2.42;
  }
}
