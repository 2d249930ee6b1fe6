* Known capacitors: Y carries 1.5, 0.25 and 0.125 fF, 1.875 fF in all, and OUT, only ever the second
* terminal, carries 0.2 and 0.1 fF. The first subcircuit must be passed over.
.subckt wiring_other Q Y VDD VSS
Cw0 Q Y 1e-12
Cw1 Y VSS 1e-12
.ends wiring_other

.subckt wiring_case A Y OUT VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=57.6f pd=0.74u as=57.6f ps=0.74u w=0.18u l=0.13u
Cw0 A Y 1.5e-15
Cw1 VDD Y 2.5e-16
Cw2 Y VSS 1.25e-16
Cw3 A VSS 4e-16
Cw4 VSS OUT 2e-16
Cw5 A OUT 1e-16
.ends wiring_case
