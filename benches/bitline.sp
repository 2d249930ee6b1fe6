* bitline: four fa_rbldrv_1 drivers on one read bitline

* Enable drivers 0, 1, 2, 3 and 0 again, handing over at t1 to t4
* Every handover is break-before-make. The new pair starts its edge 100 ps (gap)
* after the old pair has finished its own, so the bitline floats for 100 ps.
.param edge = 100p
.param gap = 100p
.param lag = {edge + gap}
.param t1 = 4n
.param t2 = 8n
.param t3 = 12n
.param t4 = 16n

* Supply the cells and the input levels
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* Drive each read wordline pair as exact complements
Vrwl0 rwl0 0 pwl(0 {vdd} {t1} {vdd} {t1 + edge} 0 {t4 + lag} 0 {t4 + lag + edge} {vdd})
Vrwlb0 rwlb0 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t4 + lag} {vdd} {t4 + lag + edge} 0)
Vrwl1 rwl1 0 pwl(0 0 {t1 + lag} 0 {t1 + lag + edge} {vdd} {t2} {vdd} {t2 + edge} 0)
Vrwlb1 rwlb1 0 pwl(0 {vdd} {t1 + lag} {vdd} {t1 + lag + edge} 0 {t2} 0 {t2 + edge} {vdd})
Vrwl2 rwl2 0 pwl(0 0 {t2 + lag} 0 {t2 + lag + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
Vrwlb2 rwlb2 0 pwl(0 {vdd} {t2 + lag} {vdd} {t2 + lag + edge} 0 {t3} 0 {t3 + edge} {vdd})
Vrwl3 rwl3 0 pwl(0 0 {t3 + lag} 0 {t3 + lag + edge} {vdd} {t4} {vdd} {t4 + edge} 0)
Vrwlb3 rwlb3 0 pwl(0 {vdd} {t3 + lag} {vdd} {t3 + lag + edge} 0 {t4} 0 {t4 + edge} {vdd})

* Place the drivers, odd ones pulling the bitline low
Xdrive0 low rwl0 rwlb0 bitline vdd 0 fa_rbldrv_1
Xdrive1 high rwl1 rwlb1 bitline vdd 0 fa_rbldrv_1
Xdrive2 low rwl2 rwlb2 bitline vdd 0 fa_rbldrv_1
Xdrive3 high rwl3 rwlb3 bitline vdd 0 fa_rbldrv_1

* Load the bitline with ports A and B of the adder bit, static mode
Xread_a bitline high high y_read_a vdd 0 fa_dml_nand2_af_1
Xread_b high bitline high y_read_b vdd 0 fa_dml_nand2_af_1
Cread_a y_read_a 0 2f
Cread_b y_read_b 0 2f

* Add the routed wire, estimated at 2 fF
Cwire bitline 0 2f

.control
run
let rail = v(high)[0]
let half = rail / 2
let release = 0.99 * rail

* Read each level as its driver lets go
* The level is taken as RWL starts to fall, because the falling enables couple
* up to 40 mV into the bitline before it floats.
foreach driver 0 1 2 3
  meas tran level_$driver find v(bitline) when v(rwl$driver)=$&release fall=1
end
let last = length(v(bitline)) - 1
let level_4 = v(bitline)[last]
let swing = min(level_0, min(level_2, level_4)) - max(level_1, level_3)

* Time each flip from the new driver's RWL
* A missing crossing leaves its vector unset and voids the figure below.
foreach driver 1 2 3 0
  meas tran on_$driver when v(rwl$driver)=$&half rise=1
  let start = on_$driver
  meas tran flip_$driver trig at=$&start targ v(bitline) val=$&half td=$&start cross=1
  unlet start
end
let flip = 1e9 * max(max(flip_1, flip_2), max(flip_3, flip_0))

* Print the figures
echo "swing_v = $&swing"
echo "flip_ns = $&flip"
.endc

.tran 10p 20n
.end
