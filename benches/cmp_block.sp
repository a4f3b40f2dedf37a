comparator block bench

* SUPPLIES
Vrail rail 0 {vdd}
Vlogic logic 0 {vdd}

* CLOCK
* The bench clock is gated by a kit and2 so that it can stop low while the threshold settles.
Vclocksource clocksource 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Vgate gate 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 220n 0 220.05n {vdd} 260n {vdd} 260.05n 0 460n 0 460.05n {vdd})
Xgate clocksource gate 0 0 logic logic clk sky130_fd_sc_hd__and2_1

* THRESHOLD
* Plus 5 mV, minus 5 mV while the clock is stopped, plus 5 mV again, then a slow ramp for the offset.
Vthreshold threshold 0 pwl(0 {vdd+5m} 21n {vdd+5m} 22n {vdd-5m} 261n {vdd-5m} 262n {vdd+5m} 480n {vdd+5m} 500n {vdd-6m} 1700n {vdd+6m})
Rtester threshold inn 1k

* BLOCK AND LOAD
Xcmp rail 0 clk rail inn out logic dr_cmp
Xflop clocksource out 0 0 logic logic flopq sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
.endc
.tran 2p 1700n 0 10p
.save v(clk) v(out) v(inn) v(threshold) v(xcmp.innf) i(vrail)

* DECISION
.meas tran trise trig v(clk) val='vdd/2' rise=1 td=219n targ v(out) val='vdd/2' rise=1 td=219n
.meas tran tfall trig v(clk) val='vdd/2' rise=1 td=459n targ v(out) val='vdd/2' fall=1 td=459n
.meas tran decision_ns param='max(trise,tfall)*1e9'

* SUPPLY CURRENT
.meas tran irail avg i(vrail) from=222n to=258n
.meas tran iavg_ua param='-irail*1e6'

* KICKBACK
.meas tran innf_before find v(xcmp.innf) at=256.45n
.meas tran kick_mv param='(innf_before-(vdd-5m))*1e3'
.meas tran innf_max max v(xcmp.innf) from=240n to=258n
.meas tran innf_min min v(xcmp.innf) from=240n to=258n
.meas tran kick_pp_mv param='(innf_max-innf_min)*1e3'

* OFFSET
.meas tran tflip when v(out)='vdd/2' fall=1 td=520n
.meas tran innf_flip find v(xcmp.innf) when v(out)='vdd/2' fall=1 td=520n
.meas tran offset_mv param='(innf_flip-vdd)*1e3'
.end
