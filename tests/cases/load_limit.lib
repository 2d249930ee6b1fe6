library (load_limit) {
  default_max_transition : 2;
  cell (one_arc) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.5, 1.5, 2.5");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.4, 0.7", "0.4, 1.0, 1.6");
        }
      }
    }
  }
  cell (two_arcs) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.5, 1.5, 2.5");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.4, 0.7", "0.4, 1.0, 1.6");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.4, 1.0, 1.6");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.9, 1.5", "0.5, 2.5, 3.5");
        }
      }
    }
  }
  cell (short_of_limit) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.5, 1.0, 1.9");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.4, 0.7", "0.4, 1.0, 1.6");
        }
      }
    }
  }
  cell (three_state) {
    pin (Z) {
      direction : "output";
      three_state : "EN";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.5, 1.5, 2.5");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.4, 0.7", "0.4, 1.0, 1.6");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("5, 5, 5", "5, 5, 5");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("5, 5, 5", "5, 5, 5");
        }
      }
    }
  }
  cell (above_at_first_load) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "2.1, 2.5, 3.5");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.4, 0.7", "0.4, 1.0, 1.6");
        }
      }
    }
  }
  cell (garbled) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.5, x, 2.5");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.4, 0.7", "0.4, 1.0, 1.6");
        }
      }
    }
  }
  cell (short_row) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.5, 1.5");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.4, 0.7", "0.4, 1.0, 1.6");
        }
      }
    }
  }
  cell (missing) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (delay_2x3) {
          index_1 ("0.1, 2");
          index_2 ("0.01, 0.1, 0.2");
          values ("0.1, 0.5, 0.9", "0.5, 1.5, 2.5");
        }
      }
    }
  }
  cell (no_arc) {
    pin (Y) {
      direction : "output";
    }
  }
}
