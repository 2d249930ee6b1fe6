* fa_dml_inv_bu_1 cut short: the subcircuit has lost a port and never ends
.subckt fa_dml_inv_bu_1 A CLK Y VDD
X0 Y A VDD VDD sg13_lv_pmos w=0.43u l=0.13u
X1 VSS A Y VSS sg13_lv_nmos w=0.15u l=0.13u
