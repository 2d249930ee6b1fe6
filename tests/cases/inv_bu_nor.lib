/* Both INV-B drives with the function of a NOR2 of A and CLK, which the cells do not compute */
library (inv_bu_nor) {
  cell (fa_dml_inv_bu_1) {
    pin (A) {
      direction : "input";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+CLK)";
    }
  }
  cell (fa_dml_inv_bu_2) {
    pin (A) {
      direction : "input";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+CLK)";
    }
  }
}
