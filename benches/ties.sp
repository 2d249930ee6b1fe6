* ties: output levels of the tie cells while each carries 1 uA

* Supply
Vdd vdd 0 {vdd}

* fa_tiehi_1 feeds 1 uA into VSS, and fa_tielo_1 takes 1 uA from VDD
Xtiehi l_hi vdd 0 fa_tiehi_1
Iload_hi l_hi 0 1u
Xtielo l_lo vdd 0 fa_tielo_1
Iload_lo vdd l_lo 1u

.control
set wr_singlescale
set wr_vecnames

* Write the levels for fileadder.ties
op
wrdata ties_levels.txt v(vdd) v(l_hi) v(l_lo)
.endc

.end
