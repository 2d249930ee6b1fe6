# Precharge levels with an output level that is no level
[fa_dml_inv_bu_1]
output = "middle"
inputs = { A = "high" }
clock = { CLK = "CLKB" }
