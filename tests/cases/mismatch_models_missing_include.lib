* Models whose mismatch section includes a parameter file that is not there
.LIB mos_tt_mismatch
  .include mismatch_params_absent.lib
.ENDL mos_tt_mismatch
