/* Stand-in for the slow Liberty of blade, for the tests of block/sta.tcl only. Every number in it is made up.
   Its cells, pins and arcs follow the library's domino form. On each domino output the precharge arc is
   written before the evaluate arc. Written after it, it makes OpenSTA 3.1 enable the data-to-Y latch arcs
   on CLK's fall, which block/sta.tcl refuses. */
library (blade_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (blade_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : blade_slow_1p08V_125C;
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
        cell_rise (DELAY_3x3) { values ("0.030, 0.102, 0.346", "0.056, 0.132, 0.376", "0.117, 0.201, 0.446"); }
        rise_transition (DELAY_3x3) { values ("0.026, 0.134, 0.511", "0.063, 0.148, 0.518", "0.162, 0.218, 0.544"); }
        cell_fall (DELAY_3x3) { values ("0.025, 0.079, 0.264", "0.054, 0.117, 0.302", "0.112, 0.190, 0.389"); }
        fall_transition (DELAY_3x3) { values ("0.020, 0.096, 0.363", "0.058, 0.116, 0.373", "0.148, 0.185, 0.414"); }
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
        fall_constraint (CONSTRAINT_2x2) { values ("0.027, 0.036", "0.046, 0.055"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.032, 0.041", "0.054, 0.063"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0020;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.028, 0.038", "0.048, 0.057"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.019, 0.027", "0.033, 0.041"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.035, 0.044", "0.057, 0.066"); }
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
        cell_rise (DELAY_3x3) { values ("0.145, 0.185, 0.294", "0.162, 0.203, 0.312", "0.200, 0.241, 0.350"); }
        rise_transition (DELAY_3x3) { values ("0.046, 0.101, 0.290", "0.051, 0.106, 0.295", "0.066, 0.119, 0.307"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.155, 0.195, 0.304", "0.173, 0.214, 0.323", "0.213, 0.254, 0.363"); }
        rise_transition (DELAY_3x3) { values ("0.048, 0.102, 0.292", "0.053, 0.107, 0.297", "0.068, 0.120, 0.309"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) { values ("0.135, 0.167, 0.251", "0.155, 0.186, 0.271", "0.193, 0.224, 0.309"); }
        fall_transition (DELAY_3x3) { values ("0.036, 0.078, 0.221", "0.043, 0.084, 0.226", "0.058, 0.097, 0.238"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) { values ("0.150, 0.190, 0.299", "0.170, 0.210, 0.318", "0.208, 0.247, 0.356"); }
        rise_transition (DELAY_3x3) { values ("0.046, 0.101, 0.290", "0.051, 0.106, 0.295", "0.066, 0.119, 0.307"); }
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
        fall_constraint (CONSTRAINT_2x2) { values ("0.027, 0.036", "0.046, 0.055"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.032, 0.041", "0.054, 0.063"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.027, 0.036", "0.046, 0.055"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.032, 0.041", "0.054, 0.063"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.028, 0.038", "0.048, 0.057"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.033, 0.042", "0.055, 0.065"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.028, 0.038", "0.048, 0.057"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.033, 0.042", "0.055, 0.065"); }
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
        cell_rise (DELAY_3x3) { values ("0.142, 0.181, 0.290", "0.160, 0.200, 0.309", "0.198, 0.238, 0.346"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.144, 0.183, 0.292", "0.162, 0.201, 0.310", "0.200, 0.239, 0.348"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.145, 0.185, 0.294", "0.163, 0.203, 0.312", "0.201, 0.241, 0.350"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.147, 0.186, 0.295", "0.165, 0.205, 0.314", "0.203, 0.243, 0.351"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) { values ("0.132, 0.163, 0.247", "0.152, 0.183, 0.267", "0.190, 0.221, 0.305"); }
        fall_transition (DELAY_3x3) { values ("0.035, 0.076, 0.219", "0.041, 0.083, 0.224", "0.056, 0.096, 0.236"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) { values ("0.148, 0.188, 0.297", "0.168, 0.208, 0.317", "0.206, 0.246, 0.355"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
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
        fall_constraint (CONSTRAINT_2x2) { values ("0.027, 0.036", "0.046, 0.055"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.032, 0.041", "0.054, 0.063"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.027, 0.036", "0.046, 0.055"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.032, 0.041", "0.054, 0.063"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.028, 0.038", "0.048, 0.057"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.033, 0.042", "0.055, 0.065"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.028, 0.038", "0.048, 0.057"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_2x2) { values ("0.018, 0.026", "0.032, 0.039"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) { values ("0.033, 0.042", "0.055, 0.065"); }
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
        cell_rise (DELAY_3x3) { values ("0.142, 0.181, 0.290", "0.160, 0.200, 0.309", "0.198, 0.238, 0.346"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.144, 0.183, 0.292", "0.162, 0.201, 0.310", "0.200, 0.239, 0.348"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.145, 0.185, 0.294", "0.163, 0.203, 0.312", "0.201, 0.241, 0.350"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) { values ("0.147, 0.186, 0.295", "0.165, 0.205, 0.314", "0.203, 0.243, 0.351"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) { values ("0.132, 0.163, 0.247", "0.152, 0.183, 0.267", "0.190, 0.221, 0.305"); }
        fall_transition (DELAY_3x3) { values ("0.035, 0.076, 0.219", "0.041, 0.083, 0.224", "0.056, 0.096, 0.236"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) { values ("0.148, 0.188, 0.297", "0.168, 0.208, 0.317", "0.206, 0.246, 0.355"); }
        rise_transition (DELAY_3x3) { values ("0.045, 0.099, 0.289", "0.049, 0.104, 0.294", "0.064, 0.117, 0.305"); }
      }
    }
  }
}
