# Precharge levels cut off in the middle of a table
[fa_dml_nand2_af_1
output = "high"
