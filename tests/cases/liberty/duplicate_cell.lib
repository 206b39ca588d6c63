library (duplicate_cell) {
  time_unit : "1ns";
  cell (buffer_cell) {
    area : 2.5;
    leakage_power () {
      value : 10.5;
      when : "!A";
    }
  }
  cell (inverter_cell) {
    area : 1.5;
    leakage_power () {
      value : 7.5;
      when : "!A";
    }
  }
  cell (buffer_cell) {
    area : 3.0;
    leakage_power () {
      value : 30.0;
      when : "!A";
    }
  }
}
