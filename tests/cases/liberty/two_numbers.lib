library (two_numbers) {
  time_unit : "1ns";
  cell (buffer_cell) {
    area : 2.5;
    leakage_power () {
      value : 10.5;
      when : "!A";
    }
    leakage_power () {
      value : "20.25, 40.5";
      when : "A";
    }
  }
}
