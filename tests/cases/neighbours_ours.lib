/* Hand-written central cells for tests/test_neighbours.py: two slews, three loads */
library (ours_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (fa_dml_nand2_af_1) {
    area : 12.096;
    cell_leakage_power : 8;
    pin (Y) {
      direction : "output";
      function : "!(A*B*CLK)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.02, 0.1, 0.2", "0.05, 0.15, 0.25");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.01, 0.11, 0.21", "0.03, 0.13, 0.23");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.03, 0.12, 0.22", "0.06, 0.16, 0.26");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.015, 0.115, 0.215", "0.035, 0.135, 0.235");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.025, 0.09, 0.19", "0.055, 0.14, 0.24");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.01, 0.11, 0.21", "0.03, 0.13, 0.23");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.028, 0.13, 0.23", "0.058, 0.17, 0.27");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.015, 0.115, 0.215", "0.035, 0.135, 0.235");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.001, 0.002, 0.003", "0.0011, 0.0021, 0.0031");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0005, 0.0006, 0.0007", "0.0004, 0.0005, 0.0006");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.001, 0.002, 0.003", "0.0012, 0.0022, 0.0032");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0005, 0.0006, 0.0007", "0.0004, 0.0005, 0.0006");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0013;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0009;
    }
  }
  cell (fa_latch_1) {
    area : 16.9344;
    cell_leakage_power : 38;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.04, 0.14, 0.24", "0.06, 0.16, 0.26");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.01, 0.11, 0.21", "0.03, 0.13, 0.23");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.05, 0.15, 0.25", "0.07, 0.17, 0.27");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.015, 0.115, 0.215", "0.035, 0.135, 0.235");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.003, 0.004, 0.005", "0.003, 0.004, 0.005");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.002, 0.003, 0.004", "0.002, 0.003, 0.004");
        }
      }
    }
    pin (QN) {
      direction : "output";
      function : "IQN";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0065;
      timing () {
        related_pin : "WWL";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.061, 0.205", "0.221, 0.435");
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.043, 0.181", "0.164, 0.405");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.036, -0.178", "-0.104, -0.411");
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.028, -0.16", "0.0485, -0.383");
        }
      }
    }
    pin (WWL) {
      direction : "input";
      clock : true;
      capacitance : 0.0025;
    }
    pin (WWLB) {
      direction : "input";
      capacitance : 0.0021;
    }
    latch ("IQ","IQN") {
      enable : "WWL";
      data_in : "D";
    }
  }
}
