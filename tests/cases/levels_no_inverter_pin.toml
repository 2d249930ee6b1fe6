# Precharge levels with no level for the inverter's A pin
#
# output: the level an output holds at the end of precharge, "high" for type A, "low" for
# type B, or "static" for cells without a clock
# inputs: the level a pin must see during precharge, "high", "low" or "any"; a pin that must see
# a high level takes only type A outputs, a low one only type B outputs
# clock: the pin's block clock, CLK for type A and CLKB for type B

[fa_dml_nand2_af_1]
output = "high"
inputs = { A = "any", B = "any" }
clock = { CLK = "CLK" }

[fa_dml_inv_bu_1]
output = "low"
inputs = {}
clock = { CLK = "CLKB" }

[fa_latch_1]
output = "static"
inputs = { D = "any", WWL = "any", WWLB = "any" }

[fa_rbldrv_1]
output = "static"
inputs = { A = "any", RWL = "any", RWLB = "any" }

# Release 2
[fa_dml_nor2_af_1]
output = "high"
inputs = { A = "any", B = "any" }
clock = { CLK = "CLK" }

[fa_dml_nand3_bu_1]
output = "low"
inputs = { A = "high", B = "high", C = "high" }
clock = { CLK = "CLKB" }

[fa_dml_nand4_bu_1]
output = "low"
inputs = { A = "high", B = "high", C = "high", D = "high" }
clock = { CLK = "CLKB" }

[fa_dmpl_nand2_b_1]
output = "low"
inputs = { A = "high", B = "high", BN = "low" }
clock = { CLK = "CLKB" }

[fa_dml_xor2_af_1]
output = "high"
inputs = { A = "any", B = "any" }
clock = { CLK = "CLK" }

[fa_dmpl_xor2_au_1]
output = "high"
inputs = { A = "high", AN = "low", B = "low" }
clock = { CLK = "CLK" }

[fa_wwldrv_1]
output = "static"
inputs = { D = "any", EN = "any" }

[fa_buf_1]
output = "static"
inputs = { A = "any" }

[fa_buf_4]
output = "static"
inputs = { A = "any" }
