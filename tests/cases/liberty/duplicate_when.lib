library (duplicate_when) {
  time_unit : "1ns";
  cell (and_cell) {
    area : 3.0;
    leakage_power () {
      value : 12.5;
      when : "!A & B";
    }
    leakage_power () {
      value : 40.0;
      when : "A & B";
    }
    leakage_power () {
      value : 25.0;
      when : "!A&B";
    }
  }
}
