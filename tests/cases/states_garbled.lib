/* DML cells with functions that the state check must refuse */
library (states_garbled) {
  cell (fa_dml_nand2_af_1) {
    pin (Y) {
      direction : "output";
      function : "!(A*CLK)";
    }
  }
  cell (fa_dml_inv_bu_1) {
    pin (Y) {
      direction : "output";
      function : "!(A+D)";
    }
  }
  cell (fa_dml_inv_bu_2) {
    pin (Y) {
      direction : "output";
    }
  }
}
