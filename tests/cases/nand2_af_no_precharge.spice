* fa_dml_nand2_af_1 without its precharge device, from an extraction by Magic, for tests/test_dynamic.py
.subckt fa_dml_nand2_af_1 A B CLK Y VDD VSS
X0 VSS CLK n2 VSS sg13_lv_nmos ad=0.1026p pd=1.34u as=57.59999f ps=0.74u w=0.18u l=0.13u pre_layout=0
X1 VDD B Y VDD sg13_lv_pmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X3 n1 A Y VSS sg13_lv_nmos ad=57.59999f pd=0.74u as=0.1026p ps=1.34u w=0.18u l=0.13u pre_layout=0
X4 n2 B n1 VSS sg13_lv_nmos ad=57.59999f pd=0.74u as=57.59999f ps=0.74u w=0.18u l=0.13u pre_layout=0
X5 Y A VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 A B 1.3392e-16
Cw1 A CLK 4.02e-17
Cw2 A VDD 4.92e-18
Cw3 A VDD 8.085e-17
Cw4 A VSS 8.25e-18
Cw5 A VSS 1.5991e-16
Cw6 A Y 1.866e-16
Cw7 A n1 1.2e-18
Cw8 B CLK 1.3392e-16
Cw9 B VDD 5.19e-18
Cw10 B VDD 9.003e-17
Cw11 B VSS 7.04e-18
Cw12 B VSS 1.0906e-16
Cw13 B Y 1.2314e-16
Cw14 CLK VDD 5.08e-18
Cw15 CLK VDD 8.146e-17
Cw16 CLK VSS 1.114e-17
Cw17 CLK VSS 1.8653e-16
Cw18 CLK Y 3.714e-17
Cw19 CLK n2 1.2e-18
Cw20 VDD VSS 1.97e-18
Cw21 VDD VSS 4.47e-18
Cw22 VDD VSS 2.0736e-16
Cw23 VDD Y 8.142e-17
Cw24 VDD Y 2.2024e-16
Cw25 VSS Y 2.409e-17
Cw26 VSS Y 1.9468e-16
Cw27 VSS n1 2.51e-18
Cw28 VSS n2 3.63e-18
Cw29 Y n1 3.65e-18
Cw30 Y n2 2.39e-18
.ends fa_dml_nand2_af_1
