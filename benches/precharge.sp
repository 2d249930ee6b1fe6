* precharge: supply current and output levels of the central DML gates at both drives

* Clocks: precharge 0-10 ns, evaluate 10-20 ns, precharge 20-60 ns
.param edge = 100p
Vclka clka 0 pwl(0 0 10n 0 {10n + edge} {vdd} 20n {vdd} {20n + edge} 0)
Vclkb clkb 0 pwl(0 {vdd} 10n {vdd} {10n + edge} 0 20n 0 {20n + edge} {vdd})

* Input levels
Vhigh high 0 {vdd}
Vlow low 0 0

* Type A output that discharges in evaluate and precharges high again
Vfall fall 0 pwl(0 {vdd} 10.3n {vdd} {10.3n + edge} 0 20n 0 {20n + edge} {vdd})

* fa_dml_nand2_af_1, every A,B state, each on its own supply
Vnand_00 supply_nand_00 0 {vdd}
Vnand_01 supply_nand_01 0 {vdd}
Vnand_10 supply_nand_10 0 {vdd}
Vnand_11 supply_nand_11 0 {vdd}
Xnand_00 low low clka y_nand_00 supply_nand_00 0 fa_dml_nand2_af_1
Xnand_01 low high clka y_nand_01 supply_nand_01 0 fa_dml_nand2_af_1
Xnand_10 high low clka y_nand_10 supply_nand_10 0 fa_dml_nand2_af_1
Xnand_11 high high clka y_nand_11 supply_nand_11 0 fa_dml_nand2_af_1

* fa_dml_inv_bu_1, A high in precharge, held or falling in evaluate
Vinv_hold supply_inv_hold 0 {vdd}
Vinv_fall supply_inv_fall 0 {vdd}
Xinv_hold high clkb y_inv_hold supply_inv_hold 0 fa_dml_inv_bu_1
Xinv_fall fall clkb y_inv_fall supply_inv_fall 0 fa_dml_inv_bu_1

* fa_dml_nand2_af_2, every A,B state
Vnand2_00 supply_nand2_00 0 {vdd}
Vnand2_01 supply_nand2_01 0 {vdd}
Vnand2_10 supply_nand2_10 0 {vdd}
Vnand2_11 supply_nand2_11 0 {vdd}
Xnand2_00 low low clka y_nand2_00 supply_nand2_00 0 fa_dml_nand2_af_2
Xnand2_01 low high clka y_nand2_01 supply_nand2_01 0 fa_dml_nand2_af_2
Xnand2_10 high low clka y_nand2_10 supply_nand2_10 0 fa_dml_nand2_af_2
Xnand2_11 high high clka y_nand2_11 supply_nand2_11 0 fa_dml_nand2_af_2

* fa_dml_inv_bu_2, held or falling
Vinv2_hold supply_inv2_hold 0 {vdd}
Vinv2_fall supply_inv2_fall 0 {vdd}
Xinv2_hold high clkb y_inv2_hold supply_inv2_hold 0 fa_dml_inv_bu_2
Xinv2_fall fall clkb y_inv2_fall supply_inv2_fall 0 fa_dml_inv_bu_2

* Output loads
Cnand_00 y_nand_00 0 2f
Cnand_01 y_nand_01 0 2f
Cnand_10 y_nand_10 0 2f
Cnand_11 y_nand_11 0 2f
Cinv_hold y_inv_hold 0 2f
Cinv_fall y_inv_fall 0 2f
Cnand2_00 y_nand2_00 0 2f
Cnand2_01 y_nand2_01 0 2f
Cnand2_10 y_nand2_10 0 2f
Cnand2_11 y_nand2_11 0 2f
Cinv2_hold y_inv2_hold 0 2f
Cinv2_fall y_inv2_fall 0 2f

.control
run

* Resample on the 100 ps step, so index 99 is 9.9 ns
linearize
let rail = v(high)[0]
let tolerance = 0.1 * rail

* Worst current drawn from VDD near the end of either precharge phase
* The stack nodes of a NAND2 that evaluated low recharge through subthreshold
* current for tens of ns, so the second phase reads about 0.5 nA above leakage.
let nand_worst = 0
foreach state 00 01 10 11
  let drawn = -1e9 * i(vnand_$state)
  let first = mean(drawn[50,99])
  let second = mean(drawn[500,599])
  let nand_worst = max(nand_worst, max(first, second))
end

let inv_worst = 0
foreach state hold fall
  let drawn = -1e9 * i(vinv_$state)
  let first = mean(drawn[50,99])
  let second = mean(drawn[500,599])
  let inv_worst = max(inv_worst, max(first, second))
end

let nand2_worst = 0
foreach state 00 01 10 11
  let drawn = -1e9 * i(vnand2_$state)
  let first = mean(drawn[50,99])
  let second = mean(drawn[500,599])
  let nand2_worst = max(nand2_worst, max(first, second))
end

let inv2_worst = 0
foreach state hold fall
  let drawn = -1e9 * i(vinv2_$state)
  let first = mean(drawn[50,99])
  let second = mean(drawn[500,599])
  let inv2_worst = max(inv2_worst, max(first, second))
end

* Count levels off their rail at the end of each phase
* The _1 count keeps its own figure, so the _2 cells are counted apart.
compose precharge_high values 1 1 1 1 0 0
compose evaluate_high values 1 1 1 0 0 1
let missed = 0
let index = 0
foreach node y_nand_00 y_nand_01 y_nand_10 y_nand_11 y_inv_hold y_inv_fall
  let level = v($node)
  let precharged = rail * precharge_high[index]
  let evaluated = rail * evaluate_high[index]
  let missed = missed + (abs(level[99] - precharged) gt tolerance)
  let missed = missed + (abs(level[199] - evaluated) gt tolerance)
  let missed = missed + (abs(level[599] - precharged) gt tolerance)
  let index = index + 1
end

let missed2 = 0
let index = 0
foreach node y_nand2_00 y_nand2_01 y_nand2_10 y_nand2_11 y_inv2_hold y_inv2_fall
  let level = v($node)
  let precharged = rail * precharge_high[index]
  let evaluated = rail * evaluate_high[index]
  let missed2 = missed2 + (abs(level[99] - precharged) gt tolerance)
  let missed2 = missed2 + (abs(level[199] - evaluated) gt tolerance)
  let missed2 = missed2 + (abs(level[599] - precharged) gt tolerance)
  let index = index + 1
end

echo "nand2_af_na = $&nand_worst"
echo "inv_bu_na = $&inv_worst"
echo "missed_levels = $&missed"
echo "nand2_af_2_na = $&nand2_worst"
echo "inv_bu_2_na = $&inv2_worst"
echo "missed_levels_2 = $&missed2"
.endc

.tran 100p 60n
.end
