* Models with the typical section and no mismatch section
.LIB mos_tt
  .include mismatch_params.lib
.ENDL mos_tt
