comparator block bench

* SUPPLIES
* The rail is also the compared input. The offset has its own bench, cmp_offset.
Vrail rail 0 {vdd}
Vlogic logic 0 {vdd}

* CLOCK
* The bench clock is gated by a kit and2 so that it can stop low while the threshold settles.
Vclocksource clocksource 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Vgate gate 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 90n 0 90.05n {vdd} 130n {vdd} 130.05n 0 200n 0 200.05n {vdd})
Xgate clocksource gate 0 0 logic logic clk sky130_fd_sc_hd__and2_1

* THRESHOLD
* Plus 5 mV, minus 5 mV while the clock is stopped, then plus 5 mV again.
Vthreshold threshold 0 pwl(0 {vdd+5m} 21n {vdd+5m} 22n {vdd-5m} 131n {vdd-5m} 132n {vdd+5m})
Rtester threshold inn 1k

* BLOCKS AND LOADS
Xcmp rail 0 clk rail inn out logic dr_cmp
Xflop clocksource out 0 0 logic logic flopq sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
.endc
.tran 2p 204n 0 10p
.save v(clk) v(out) v(rail) v(inn) v(threshold) v(xcmp.innf) i(vrail)

* DECISION
.meas tran trise trig v(clk) val='vdd/2' rise=1 td=89n targ v(out) val='vdd/2' rise=1 td=89n
.meas tran tfall trig v(clk) val='vdd/2' rise=1 td=199n targ v(out) val='vdd/2' fall=1 td=199n
.meas tran decision_ns param='max(trise,tfall)*1e9'

* SUPPLY CURRENT
.meas tran irail avg i(vrail) from=92n to=128n
.meas tran iavg_ua param='-irail*1e6'

* KICKBACK
.meas tran innf_before find v(xcmp.innf) at=126.45n
.meas tran kick_mv param='(innf_before-(vdd-5m))*1e3'
.meas tran innf_max max v(xcmp.innf) from=110n to=128n
.meas tran innf_min min v(xcmp.innf) from=110n to=128n
.meas tran kick_pp_mv param='(innf_max-innf_min)*1e3'

.end
