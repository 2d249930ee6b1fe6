/* Hand-written kit neighbours for tests/test_neighbours.py: two slews, four loads */
library (kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 74;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.02, 0.05, 0.08, 0.12", "0.045, 0.087, 0.118, 0.16");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.014, 0.059, 0.104, 0.166", "0.032, 0.064, 0.104, 0.166");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.028, 0.075, 0.121, 0.185", "0.053, 0.105, 0.151, 0.215");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.02, 0.08, 0.141, 0.225", "0.034, 0.082, 0.141, 0.225");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.022, 0.052, 0.082, 0.122", "0.047, 0.089, 0.12, 0.162");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.014, 0.059, 0.104, 0.166", "0.032, 0.064, 0.104, 0.166");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.026, 0.073, 0.119, 0.183", "0.051, 0.103, 0.149, 0.213");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.02, 0.08, 0.141, 0.225", "0.034, 0.082, 0.141, 0.225");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.002, 0.0025, 0.003, 0.004", "0.002, 0.0025, 0.003, 0.004");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.002, 0.0025, 0.003, 0.004", "0.002, 0.0025, 0.003, 0.004");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0033;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0031;
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 334;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.1, 0.12, 0.14, 0.17", "0.12, 0.14, 0.16, 0.19");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.02, 0.06, 0.1, 0.16", "0.02, 0.06, 0.1, 0.16");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.11, 0.13, 0.15, 0.18", "0.13, 0.15, 0.17, 0.2");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.02, 0.05, 0.08, 0.12", "0.02, 0.05, 0.08, 0.12");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.1, 0.12, 0.14, 0.17", "0.12, 0.14, 0.16, 0.19");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.006, 0.006, 0.006, 0.006", "0.006, 0.006, 0.006, 0.006");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.005, 0.005, 0.005, 0.005", "0.005, 0.005, 0.005, 0.005");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0027;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.092, 0.051", "0.209, 0.167");
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.03, -0.095", "0.142, 0.013");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.091, -0.05", "-0.208, -0.166");
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.029, 0.096", "-0.141, -0.012");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.003;
    }
    latch ("IQ","IQN") {
      enable : "GATE";
      data_in : "D";
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 90;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.05, 0.09, 0.12, 0.16", "0.08, 0.12, 0.15, 0.19");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.018, 0.06, 0.1, 0.16", "0.02, 0.06, 0.1, 0.16");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.06, 0.1, 0.13, 0.17", "0.09, 0.13, 0.16, 0.2");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.016, 0.05, 0.08, 0.12", "0.018, 0.05, 0.08, 0.12");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.003, 0.0031, 0.0032, 0.0033", "0.0034, 0.0035, 0.0036, 0.0037");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0122, 0.0234, 0.039");
          values ("0.002, 0.0021, 0.0022, 0.0023", "0.0024, 0.0025, 0.0026, 0.0027");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_leakage_power : 58;
    pin (L_HI) {
      direction : "output";
      driver_type : open_drain;
      function : "1";
    }
  }
  cell (sg13g2_tielo) {
    area : 7.2576;
    cell_leakage_power : 57.8;
    pin (L_LO) {
      direction : "output";
      driver_type : open_source;
      function : "0";
    }
  }
}
