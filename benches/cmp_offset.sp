comparator offset bench

* SUPPLIES
* The rail, which is also the compared input, ramps at 80 uV/ns across the offset against a
* settled threshold, from 30 ns once the threshold's filter has settled.
Vrail rail 0 pwl(0 {vdd-6m} 30n {vdd-6m} 180n {vdd+6m})
Vlogic logic 0 {vdd}

* CLOCK
Vclocksource clocksource 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Xgate clocksource logic 0 0 logic logic clk sky130_fd_sc_hd__and2_1

* THRESHOLD
Vthreshold threshold 0 {vdd}
Rtester threshold inn 1k

* BLOCKS AND LOADS
Xcmp rail 0 clk rail inn out logic dr_cmp
Xflop clocksource out 0 0 logic logic flopq sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
.endc
.tran 2p 180n 0 10p
.save v(clk) v(out) v(rail) v(inn) i(vrail)

* OFFSET
.meas tran rail_flip find v(rail) when v(out)='vdd/2' rise=1 td=30n
.meas tran offset_mv param='(rail_flip-vdd)*1e3'
.end
