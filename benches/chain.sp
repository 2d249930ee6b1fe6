* chain: eight DML stages of each drive in static and dynamic mode against the kit's NAND2 and inverter

* Set the cycle, precharge while CLK is low and evaluate while it is high
* The input rises 1 ns into evaluate and falls 1 ns into precharge. Each dynamic
* stage then evaluates only after the stage before it, with its clock settled.
.param period = 10n
.param half = {period / 2}
.param lead = 1n
.param ramp = {0.0966n / 0.6}

* Supply each chain on its own
Vstatic vdd_static 0 {vdd}
Vdynamic vdd_dynamic 0 {vdd}
Vkit vdd_kit 0 {vdd}
Vstatic2 vdd_static2 0 {vdd}
Vdynamic2 vdd_dynamic2 0 {vdd}
Vload vdd_load 0 {vdd}
Vhigh high 0 {vdd}

* Drive the clocks, the load stage from its own source
Vclk clk 0 pulse(0 {vdd} {half} {ramp} {ramp} {half - ramp} {period})
Vclkb clkb 0 pulse({vdd} 0 {half} {ramp} {ramp} {half - ramp} {period})
Vclk_load clk_load 0 pulse(0 {vdd} {half} {ramp} {ramp} {half - ramp} {period})

* Drive the second drive's clocks apart, so that each clock energy covers one chain
Vclk2 clk2 0 pulse(0 {vdd} {half} {ramp} {ramp} {half - ramp} {period})
Vclkb2 clkb2 0 pulse({vdd} 0 {half} {ramp} {ramp} {half - ramp} {period})

* Drive the chain input, low in precharge
Vin chain_in 0 pulse(0 {vdd} {half + lead} {ramp} {ramp} {half - ramp} {period})

* DML chain in static mode
Xstatic1 chain_in high high static1 vdd_static 0 fa_dml_nand2_af_1
Xstatic2 static1 0 static2 vdd_static 0 fa_dml_inv_bu_1
Xstatic3 static2 high high static3 vdd_static 0 fa_dml_nand2_af_1
Xstatic4 static3 0 static4 vdd_static 0 fa_dml_inv_bu_1
Xstatic5 static4 high high static5 vdd_static 0 fa_dml_nand2_af_1
Xstatic6 static5 0 static6 vdd_static 0 fa_dml_inv_bu_1
Xstatic7 static6 high high static7 vdd_static 0 fa_dml_nand2_af_1
Xstatic8 static7 0 static8 vdd_static 0 fa_dml_inv_bu_1
Xstatic9 static8 high high static9 vdd_load 0 fa_dml_nand2_af_1

* DML chain in dynamic mode
Xdynamic1 chain_in high clk dynamic1 vdd_dynamic 0 fa_dml_nand2_af_1
Xdynamic2 dynamic1 clkb dynamic2 vdd_dynamic 0 fa_dml_inv_bu_1
Xdynamic3 dynamic2 high clk dynamic3 vdd_dynamic 0 fa_dml_nand2_af_1
Xdynamic4 dynamic3 clkb dynamic4 vdd_dynamic 0 fa_dml_inv_bu_1
Xdynamic5 dynamic4 high clk dynamic5 vdd_dynamic 0 fa_dml_nand2_af_1
Xdynamic6 dynamic5 clkb dynamic6 vdd_dynamic 0 fa_dml_inv_bu_1
Xdynamic7 dynamic6 high clk dynamic7 vdd_dynamic 0 fa_dml_nand2_af_1
Xdynamic8 dynamic7 clkb dynamic8 vdd_dynamic 0 fa_dml_inv_bu_1
Xdynamic9 dynamic8 high clk_load dynamic9 vdd_load 0 fa_dml_nand2_af_1

* Second-drive chain in static mode
Xwide_static1 chain_in high high wide_static1 vdd_static2 0 fa_dml_nand2_af_2
Xwide_static2 wide_static1 0 wide_static2 vdd_static2 0 fa_dml_inv_bu_2
Xwide_static3 wide_static2 high high wide_static3 vdd_static2 0 fa_dml_nand2_af_2
Xwide_static4 wide_static3 0 wide_static4 vdd_static2 0 fa_dml_inv_bu_2
Xwide_static5 wide_static4 high high wide_static5 vdd_static2 0 fa_dml_nand2_af_2
Xwide_static6 wide_static5 0 wide_static6 vdd_static2 0 fa_dml_inv_bu_2
Xwide_static7 wide_static6 high high wide_static7 vdd_static2 0 fa_dml_nand2_af_2
Xwide_static8 wide_static7 0 wide_static8 vdd_static2 0 fa_dml_inv_bu_2
Xwide_static9 wide_static8 high high wide_static9 vdd_load 0 fa_dml_nand2_af_2

* Second-drive chain in dynamic mode
Xwide_dynamic1 chain_in high clk2 wide_dynamic1 vdd_dynamic2 0 fa_dml_nand2_af_2
Xwide_dynamic2 wide_dynamic1 clkb2 wide_dynamic2 vdd_dynamic2 0 fa_dml_inv_bu_2
Xwide_dynamic3 wide_dynamic2 high clk2 wide_dynamic3 vdd_dynamic2 0 fa_dml_nand2_af_2
Xwide_dynamic4 wide_dynamic3 clkb2 wide_dynamic4 vdd_dynamic2 0 fa_dml_inv_bu_2
Xwide_dynamic5 wide_dynamic4 high clk2 wide_dynamic5 vdd_dynamic2 0 fa_dml_nand2_af_2
Xwide_dynamic6 wide_dynamic5 clkb2 wide_dynamic6 vdd_dynamic2 0 fa_dml_inv_bu_2
Xwide_dynamic7 wide_dynamic6 high clk2 wide_dynamic7 vdd_dynamic2 0 fa_dml_nand2_af_2
Xwide_dynamic8 wide_dynamic7 clkb2 wide_dynamic8 vdd_dynamic2 0 fa_dml_inv_bu_2
Xwide_dynamic9 wide_dynamic8 high clk_load wide_dynamic9 vdd_load 0 fa_dml_nand2_af_2

* Kit chain
Xkit1 kit1 chain_in high vdd_kit 0 sg13g2_nand2_1
Xkit2 kit2 kit1 vdd_kit 0 sg13g2_inv_1
Xkit3 kit3 kit2 high vdd_kit 0 sg13g2_nand2_1
Xkit4 kit4 kit3 vdd_kit 0 sg13g2_inv_1
Xkit5 kit5 kit4 high vdd_kit 0 sg13g2_nand2_1
Xkit6 kit6 kit5 vdd_kit 0 sg13g2_inv_1
Xkit7 kit7 kit6 high vdd_kit 0 sg13g2_nand2_1
Xkit8 kit8 kit7 vdd_kit 0 sg13g2_inv_1
Xkit9 kit9 kit8 high vdd_load 0 sg13g2_nand2_1

.csparam rail = {vdd}
.csparam period = {period}
.csparam half = {half}
.csparam lead = {lead}

.control
run
let middle = rail / 2

* Measure the second cycle, after the first evaluate has set every stack node
let start = period + half - lead
let stop = start + period
let fall_from = start + half

* Time each chain from the input edge to its last stage
* With its clock already in evaluate a DML gate acts as its static self, so the
* dynamic figure matches the static rising one.
meas tran input_rise_at when v(chain_in)=$&middle rise=1 td=$&start
meas tran input_fall_at when v(chain_in)=$&middle fall=1 td=$&fall_from
meas tran static_rise_at when v(static8)=$&middle rise=1 td=$&start
meas tran static_fall_at when v(static8)=$&middle fall=1 td=$&fall_from
meas tran dynamic_rise_at when v(dynamic8)=$&middle rise=1 td=$&start
meas tran kit_rise_at when v(kit8)=$&middle rise=1 td=$&start
meas tran kit_fall_at when v(kit8)=$&middle fall=1 td=$&fall_from
meas tran wide_static_rise_at when v(wide_static8)=$&middle rise=1 td=$&start
meas tran wide_static_fall_at when v(wide_static8)=$&middle fall=1 td=$&fall_from
meas tran wide_dynamic_rise_at when v(wide_dynamic8)=$&middle rise=1 td=$&start

* Divide by the eight stages
let dml_static_rise = 1e12 * (static_rise_at - input_rise_at) / 8
let dml_static_fall = 1e12 * (static_fall_at - input_fall_at) / 8
let dml_dynamic = 1e12 * (dynamic_rise_at - input_rise_at) / 8
let kit_rise = 1e12 * (kit_rise_at - input_rise_at) / 8
let kit_fall = 1e12 * (kit_fall_at - input_fall_at) / 8
let dynamic_over_kit = dml_dynamic / kit_rise
let dml2_static_rise = 1e12 * (wide_static_rise_at - input_rise_at) / 8
let dml2_static_fall = 1e12 * (wide_static_fall_at - input_fall_at) / 8
let dml2_dynamic = 1e12 * (wide_dynamic_rise_at - input_rise_at) / 8
let dynamic2_over_kit = dml2_dynamic / kit_rise

* Time the precharge of every dynamic stage from its clock edge
* All stages precharge at once, so the figure per stage is the slowest stage's time
* to come within 10 % of VDD of its precharge rail. Type A stages rise on CLK
* falling, type B stages fall on CLKB rising at the same time.
let charged = 0.9 * rail
let discharged = 0.1 * rail
let precharge_from = start + half
meas tran clock_fall_at when v(clk)=$&middle fall=1 td=$&precharge_from
meas tran clock2_fall_at when v(clk2)=$&middle fall=1 td=$&precharge_from

* Give every stage a measure of its own. A failed meas leaves an earlier value of
* the same name in place, and a stage that never settles must void the figure.
foreach stage 1 3 5 7
  meas tran settled$stage when v(dynamic$stage)=$&charged rise=1 td=$&precharge_from
  meas tran wide_settled$stage when v(wide_dynamic$stage)=$&charged rise=1 td=$&precharge_from
end
foreach stage 2 4 6 8
  meas tran settled$stage when v(dynamic$stage)=$&discharged fall=1 td=$&precharge_from
  meas tran wide_settled$stage when v(wide_dynamic$stage)=$&discharged fall=1 td=$&precharge_from
end
let settled = max(max(max(settled1, settled2), max(settled3, settled4)), max(max(settled5, settled6), max(settled7, settled8)))
let wide_settled = max(max(max(wide_settled1, wide_settled2), max(wide_settled3, wide_settled4)), max(max(wide_settled5, wide_settled6), max(wide_settled7, wide_settled8)))
let dml_precharge = 1e12 * (settled - clock_fall_at)
let dml2_precharge = 1e12 * (wide_settled - clock2_fall_at)

* Add eight evaluations to each precharge, the kit chain has none
let dml_cycle = dml_precharge + 8 * dml_dynamic
let dml2_cycle = dml2_precharge + 8 * dml2_dynamic
let kit_cycle = 8 * kit_rise
let cycle2_over_kit = dml2_cycle / kit_cycle

* Integrate each supply over one whole cycle
meas tran static_charge integ i(vstatic) from=$&start to=$&stop
meas tran dynamic_charge integ i(vdynamic) from=$&start to=$&stop
meas tran kit_charge integ i(vkit) from=$&start to=$&stop
meas tran wide_static_charge integ i(vstatic2) from=$&start to=$&stop
meas tran wide_dynamic_charge integ i(vdynamic2) from=$&start to=$&stop
let dml_static_energy = -1e15 * rail * static_charge
let dml_dynamic_energy = -1e15 * rail * dynamic_charge
let kit_energy = -1e15 * rail * kit_charge
let dml2_static_energy = -1e15 * rail * wide_static_charge
let dml2_dynamic_energy = -1e15 * rail * wide_dynamic_charge

* Count the charge that both clocks deliver, at VDD
* An ideal source gets back on the falling edge the energy that it gave on the
* rising one, which a clock driver on VDD never does. Only delivered charge counts.
let clock_out = -i(vclk)
let clockb_out = -i(vclkb)
let clock_delivered = clock_out * (clock_out gt 0) + clockb_out * (clockb_out gt 0)
meas tran clock_charge integ clock_delivered from=$&start to=$&stop
let dml_clock_energy = 1e15 * rail * clock_charge
let clock2_out = -i(vclk2)
let clockb2_out = -i(vclkb2)
let clock2_delivered = clock2_out * (clock2_out gt 0) + clockb2_out * (clockb2_out gt 0)
meas tran clock2_charge integ clock2_delivered from=$&start to=$&stop
let dml2_clock_energy = 1e15 * rail * clock2_charge

* Print the figures
echo "dml_static_rise_ps = $&dml_static_rise"
echo "dml_static_fall_ps = $&dml_static_fall"
echo "dml_dynamic_ps = $&dml_dynamic"
echo "kit_rise_ps = $&kit_rise"
echo "kit_fall_ps = $&kit_fall"
echo "dynamic_over_kit = $&dynamic_over_kit"
echo "dml_static_fj = $&dml_static_energy"
echo "dml_dynamic_fj = $&dml_dynamic_energy"
echo "dml_clock_fj = $&dml_clock_energy"
echo "kit_fj = $&kit_energy"
echo "dml_precharge_ps = $&dml_precharge"
echo "dml2_static_rise_ps = $&dml2_static_rise"
echo "dml2_static_fall_ps = $&dml2_static_fall"
echo "dml2_dynamic_ps = $&dml2_dynamic"
echo "dml2_precharge_ps = $&dml2_precharge"
echo "dynamic2_over_kit = $&dynamic2_over_kit"
echo "dml2_static_fj = $&dml2_static_energy"
echo "dml2_dynamic_fj = $&dml2_dynamic_energy"
echo "dml2_clock_fj = $&dml2_clock_energy"
echo "dml_cycle_ps = $&dml_cycle"
echo "dml2_cycle_ps = $&dml2_cycle"
echo "kit_cycle_ps = $&kit_cycle"
echo "cycle2_over_kit = $&cycle2_over_kit"
.endc

.tran 1p {2 * period + half} 0 5p
.end
