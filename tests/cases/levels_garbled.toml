# Precharge levels with a pin level that is no level
[fa_dml_nand2_af_1]
output = "high"
inputs = { A = "sideways", B = "any" }
clock = { CLK = "CLK" }
