/* Hand-written core cells for tests/test_neighbours.py: two slews, three loads */
library (core_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (fa_buf_1) {
    area : 9.6768;
    cell_footprint : "buf";
    cell_leakage_power : 35;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.06, 0.21, 0.32", "0.09, 0.25, 0.35");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.023, 0.24, 0.39", "0.024, 0.24, 0.39");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.07, 0.2, 0.28", "0.1, 0.23, 0.32");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.02, 0.2, 0.33", "0.022, 0.2, 0.33");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0012, 0.0013, 0.0014", "0.0015, 0.0016, 0.0017");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0009, 0.001, 0.0011", "0.0012, 0.0013, 0.0014");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0011;
    }
  }
  cell (fa_tiehi_1) {
    area : 9.6768;
    cell_footprint : "tiehi";
    cell_leakage_power : 1.9;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (fa_tielo_1) {
    area : 9.6768;
    cell_footprint : "tielo";
    cell_leakage_power : 2.4;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
