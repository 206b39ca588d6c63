/* Stand-in for the typ Liberty of blade, for the tests of block/sta.tcl only. Every number in it is made up.
   Its cells, pins and arcs follow the library's domino form. On each domino output the precharge arc is
   written before the evaluate arc. Written after it, it makes OpenSTA 3.1 enable the data-to-Y latch arcs
   on CLK's fall, which block/sta.tcl refuses. */
library (blade_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (blade_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : blade_typ_1p20V_25C;
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.108");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }

  cell (INV_X1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.018, 0.062, 0.210", "0.034, 0.080, 0.228", "0.071, 0.122, 0.270"); }
        rise_transition (DELAY_3x3) { values ("0.016, 0.081, 0.310", "0.038, 0.090, 0.314", "0.098, 0.132, 0.330"); }
        cell_fall (DELAY_3x3) { values ("0.015, 0.048, 0.160", "0.033, 0.071, 0.183", "0.068, 0.115, 0.236"); }
        fall_transition (DELAY_3x3) { values ("0.012, 0.058, 0.220", "0.035, 0.070, 0.226", "0.090, 0.112, 0.251"); }
      }
    }
  }

  cell (DOM_AND2) {
    area : 19.3536;
    pin (A) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.024", "0.031, 0.037"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.021, 0.027", "0.036, 0.042"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0020;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.019, 0.025", "0.032, 0.038"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.013, 0.018", "0.022, 0.027"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.023, 0.029", "0.038, 0.044"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A & B | IQ";
      clear : "!CLK";
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.088, 0.112, 0.178", "0.098, 0.123, 0.189", "0.121, 0.146, 0.212"); }
        rise_transition (DELAY_3x3) { values ("0.028, 0.061, 0.176", "0.031, 0.064, 0.179", "0.040, 0.072, 0.186"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.094, 0.118, 0.184", "0.105, 0.130, 0.196", "0.129, 0.154, 0.220"); }
        rise_transition (DELAY_3x3) { values ("0.029, 0.062, 0.177", "0.032, 0.065, 0.180", "0.041, 0.073, 0.187"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) { values ("0.082, 0.101, 0.152", "0.094, 0.113, 0.164", "0.117, 0.136, 0.187"); }
        fall_transition (DELAY_3x3) { values ("0.022, 0.047, 0.134", "0.026, 0.051, 0.137", "0.035, 0.059, 0.144"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) { values ("0.091, 0.115, 0.181", "0.103, 0.127, 0.193", "0.126, 0.150, 0.216"); }
        rise_transition (DELAY_3x3) { values ("0.028, 0.061, 0.176", "0.031, 0.064, 0.179", "0.040, 0.072, 0.186"); }
      }
    }
  }

  cell (DOM_OR4) {
    area : 21.7728;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.024", "0.031, 0.037"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.021, 0.027", "0.036, 0.042"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.024", "0.031, 0.037"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.021, 0.027", "0.036, 0.042"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.019, 0.025", "0.032, 0.038"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.022, 0.028", "0.037, 0.043"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.019, 0.025", "0.032, 0.038"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.022, 0.028", "0.037, 0.043"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0034;
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A | B | C | D | IQ";
      clear : "!CLK";
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.086, 0.110, 0.176", "0.097, 0.121, 0.187", "0.120, 0.144, 0.210"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.087, 0.111, 0.177", "0.098, 0.122, 0.188", "0.121, 0.145, 0.211"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.088, 0.112, 0.178", "0.099, 0.123, 0.189", "0.122, 0.146, 0.212"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.089, 0.113, 0.179", "0.100, 0.124, 0.190", "0.123, 0.147, 0.213"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) { values ("0.080, 0.099, 0.150", "0.092, 0.111, 0.162", "0.115, 0.134, 0.185"); }
        fall_transition (DELAY_3x3) { values ("0.021, 0.046, 0.133", "0.025, 0.050, 0.136", "0.034, 0.058, 0.143"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) { values ("0.090, 0.114, 0.180", "0.102, 0.126, 0.192", "0.125, 0.149, 0.215"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
    }
  }

  cell (DOM_OR4_STD) {
    area : 21.7728;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.024", "0.031, 0.037"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.021, 0.027", "0.036, 0.042"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.024", "0.031, 0.037"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.021, 0.027", "0.036, 0.042"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.019, 0.025", "0.032, 0.038"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.022, 0.028", "0.037, 0.043"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.019, 0.025", "0.032, 0.038"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.012, 0.017", "0.021, 0.026"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.022, 0.028", "0.037, 0.043"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0034;
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A | B | C | D | IQ";
      clear : "!CLK";
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.086, 0.110, 0.176", "0.097, 0.121, 0.187", "0.120, 0.144, 0.210"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.087, 0.111, 0.177", "0.098, 0.122, 0.188", "0.121, 0.145, 0.211"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.088, 0.112, 0.178", "0.099, 0.123, 0.189", "0.122, 0.146, 0.212"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.089, 0.113, 0.179", "0.100, 0.124, 0.190", "0.123, 0.147, 0.213"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) { values ("0.080, 0.099, 0.150", "0.092, 0.111, 0.162", "0.115, 0.134, 0.185"); }
        fall_transition (DELAY_3x3) { values ("0.021, 0.046, 0.133", "0.025, 0.050, 0.136", "0.034, 0.058, 0.143"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) { values ("0.090, 0.114, 0.180", "0.102, 0.126, 0.192", "0.125, 0.149, 0.215"); }
        rise_transition (DELAY_3x3) { values ("0.027, 0.060, 0.175", "0.030, 0.063, 0.178", "0.039, 0.071, 0.185"); }
      }
    }
  }
}
