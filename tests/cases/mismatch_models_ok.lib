* Models with a mismatch section and its parameter file
.LIB mos_tt
  .include mismatch_params.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param mismatch_scale = 1
  .include mismatch_params.lib
.ENDL mos_tt_mismatch
