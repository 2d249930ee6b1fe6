* core margins: noise margins of the core buffers

* Supply
Vdd vdd 0 {vdd}
.csparam rail = {vdd}

* Both buffers from one sweep, each loaded by its own output only
Vsweep sweep 0 0
Xbuf_1 sweep x_buf_1 vdd 0 fa_buf_1
Xbuf_4 sweep x_buf_4 vdd 0 fa_buf_4

.control
set wr_singlescale
set wr_vecnames

* Write the transfer curves for fileadder.margins
dc vsweep 0 $&rail 5m
wrdata margins_curves.txt v(x_buf_1) v(x_buf_4)
.endc

.end
