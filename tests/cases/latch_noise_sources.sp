* latch noise sources: fa_latch_1 storage loop closed through series noise sources

* Supply, and the levels for the control language
Vdd vdd 0 {vdd}
.csparam half = {vdd / 2}
.csparam reach = {0.6 * vdd}

* Close each loop from two latches with WWL low, as the margins bench forces them
* The first latch gives the QN inverter, with the read driver on its QN, and the
* second the feedback inverter. Each inverter's input is the other's output moved
* by the noise voltage, in the direction that squeezes the held state.
Vnoise_low noise_low 0 0
Xinverter_low 0 0 vdd q_forced_low y_low vdd 0 fa_latch_1
Xread_low y_low vdd 0 bitline_low vdd 0 fa_rbldrv_1
Xfeedback_low vdd 0 vdd x_low qn_forced_low vdd 0 fa_latch_1
Einverter_low q_forced_low noise_low x_low 0 1
Efeedback_low qn_forced_low 0 y_low noise_low 1

Vnoise_high noise_high 0 0
Xinverter_high 0 0 vdd q_forced_high y_high vdd 0 fa_latch_1
Xread_high y_high vdd 0 bitline_high vdd 0 fa_rbldrv_1
Xfeedback_high vdd 0 vdd x_high qn_forced_high vdd 0 fa_latch_1
Einverter_high q_forced_high 0 x_high noise_high 1
Efeedback_high qn_forced_high noise_high y_high 0 1

* Start one loop holding Q low and the other holding Q high
.nodeset v(x_low)=0 v(y_low)={vdd} v(x_high)={vdd} v(y_high)=0

.control
* Raise each noise voltage alone until its loop flips
* ngspice solves a point that fails to converge again by gmin stepping from scratch,
* which can flip the other loop early, so the loops are swept one at a time.
dc vnoise_low 0 $&reach 1m
meas dc lost_low when v(x_low)=$&half rise=1
echo "lost_low = $&lost_low"
dc vnoise_high 0 $&reach 1m
meas dc lost_high when v(x_high)=$&half fall=1
echo "lost_high = $&lost_high"
.endc

.end
