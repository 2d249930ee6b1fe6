* fa_dml_nand2_af_1 reading a bitline left at mid-rail, static mode
* Run from the project root after: signoff extract signoff/central.toml fa_dml_nand2_af_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
.endc

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/fa_dml_nand2_af_1.spice
.temp 25

* Supplies and held inputs
Vdd vdd 0 1.2
Va a 0 0
Vb b 0 1.2
Vclk clk 0 1.2
X1 a b clk y vdd 0 fa_dml_nand2_af_1

.control
set num_threads=1
dc Va 0 1.2 0.01
let supply_ua = -i(vdd) * 1e6
meas dc peak_ua max supply_ua
meas dc rail_low_ua find supply_ua at=0
meas dc rail_high_ua find supply_ua at=1.2
.endc
.end
