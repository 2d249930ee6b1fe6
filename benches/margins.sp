* margins: noise margins of the central DML gates at both drives, fa_latch_1 read and write margins

* Supply
Vdd vdd 0 {vdd}
.csparam rail = {vdd}

* Drive every transfer curve from one sweep
* The storage loop is forced 50 mV past each rail, so that both stable crossings of
* its curves lie inside the sweep and never on its ends.
Vsweep sweep 0 0
Eloop loop shift sweep 0 {(vdd + 0.1) / vdd}
Vshift shift 0 -50m

* Gates of both drives with CLK held and the other input at its non-controlling level
Xnand_a sweep vdd vdd y_nand_a vdd 0 fa_dml_nand2_af_1
Xnand_b vdd sweep vdd y_nand_b vdd 0 fa_dml_nand2_af_1
Xinv sweep 0 y_inv vdd 0 fa_dml_inv_bu_1
Xnand2_a sweep vdd vdd y_nand2_a vdd 0 fa_dml_nand2_af_2
Xnand2_b vdd sweep vdd y_nand2_b vdd 0 fa_dml_nand2_af_2
Xinv2 sweep 0 y_inv2 vdd 0 fa_dml_inv_bu_2

* Latches, WWL low until the write trials
* Each latch gives one curve of the storage loop, then serves one write direction,
* so that no idle latch slows the transients. Only the first has a free QN, so
* only the first carries the read driver.
Vwwl wwl 0 pwl(0 0 1n 0 1.1n 0)
Vwwlb wwlb 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd})
Vzero d_zero 0 0
Vone d_one 0 {vdd}
Xlatch_zero d_zero wwl wwlb q_zero qn_zero vdd 0 fa_latch_1
Xread qn_zero vdd 0 bitline vdd 0 fa_rbldrv_1
Xlatch_one d_one wwl wwlb q_one qn_one vdd 0 fa_latch_1

* Force Q of the first latch and QN of the second for the curves
Rforce_q loop q_zero 1m
Rforce_qn loop qn_one 1m

* Store the opposite value in each latch for its write trials
.ic v(q_zero)={vdd} v(qn_zero)=0 v(q_one)=0 v(qn_one)={vdd}

.control
set wr_singlescale
set wr_vecnames

* Write the transfer curves for fileadder.margins
dc vsweep 0 $&rail 5m
wrdata margins_curves.txt v(y_nand_a) v(y_nand_b) v(y_inv) v(loop) v(qn_zero) v(q_one) v(y_nand2_a) v(y_nand2_b) v(y_inv2)
destroy
setplot const

* Free the latches and open WWL for 1 ns
* Each trial starts with WWL already high on the opposite stored value, and then
* has 1 ns after WWL falls to keep or lose what was written.
alter rforce_q = 1e15
alter rforce_qn = 1e15
alter @vwwl[pwl] = [ 0 $&rail 1n $&rail 1.1n 0 ]
alter @vwwlb[pwl] = [ 0 0 1n 0 1.1n $&rail ]

* Bisect the weakest writing D level of each direction to 1 mV
* A 0 is written by every D from 0 V up to the weakest level, a 1 by every D
* from the weakest level up to VDD.
let tolerance = 0.1 * rail
let zero_writes = 0
let zero_fails = rail
let one_writes = rail
let one_fails = 0
let zero_seen = 0
let zero_missed = 0
let one_seen = 0
let one_missed = 0
let stopped = 0
while zero_fails - zero_writes gt 1m
  let zero_level = (zero_writes + zero_fails) / 2
  let one_level = (one_writes + one_fails) / 2
  alter vzero dc = zero_level
  alter vone dc = one_level

  * Cap the step at 50 ps
  * Longer trapezoidal steps move a trial near the weakest level by a few mV, and
  * at 400 ps one mismatch sample stopped with a timestep too small.
  tran 50p 2.1n 0 50p

  * Carry the outcomes out of the transient plot as flags
  let last = length(time) - 1
  let finished = time[last] gt 2.09n
  set trial_finished = $&finished
  let kept = (abs(v(q_zero)[last]) lt tolerance) and (abs(v(qn_zero)[last] - rail) lt tolerance)
  set zero_kept = $&kept
  let kept = (abs(v(q_one)[last] - rail) lt tolerance) and (abs(v(qn_one)[last]) lt tolerance)
  set one_kept = $&kept
  destroy
  setplot const
  if not $trial_finished
    let stopped = 1
  end

  * Narrow both brackets
  if $zero_kept
    let zero_writes = zero_level
    let zero_seen = 1
  else
    let zero_fails = zero_level
    let zero_missed = 1
  end
  if $one_kept
    let one_writes = one_level
    let one_seen = 1
  else
    let one_fails = one_level
    let one_missed = 1
  end
end

* Print the smaller distance from the rail
* The figure is withheld where a bracket end was never simulated or a transient
* stopped early, because the bisection would then rest on an outcome that no run gave.
echo "latch write: weakest 0 at $&zero_writes V, weakest 1 at $&one_writes V"
if zero_seen and zero_missed and one_seen and one_missed and not stopped
  let write_margin = min(zero_writes, rail - one_writes)
  echo "latch_write_v = $&write_margin"
else
  echo "latch write: no figure (0 wrote $&zero_seen missed $&zero_missed, 1 wrote $&one_seen missed $&one_missed, stopped $&stopped)"
end
.endc

.end
