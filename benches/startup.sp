dipless-rail bias start-up from supplies at 0, then EN, against a copy that runs from its operating point
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

* SUPPLIES AND PACKAGES
* Both supplies ramp from 0 in 100 ns with EN low, and EN rises at 800 ns, once the power-on
* detector's delay after its trip has run out at every corner.
Vboard board 0 pwl(0 0 100n {vdd})
Vio io 0 pwl(0 0 100n {vddio})
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p
Ven en 0 pwl(0 0 800n 0 800.1n {vdd})
xdut rail vddio 0 en bench_macro

* SETTLED COPY
* The servo's slow phase runs well under 1 MHz, so a record long enough to reach the final value
* would take microseconds. The final value is instead read from an identical copy that starts
* enabled from its operating point.
Vboard_settled board_settled 0 {vdd}
Vio_settled io_settled 0 {vddio}
xrail_settled board_settled rail_settled 0 bench_rail
xio_settled io_settled vddio_settled 0 bench_rail cdecap=100p
Ven_settled en_settled 0 {vdd}
xsettled rail_settled vddio_settled 0 en_settled bench_macro

.options klu
.tran 100p 1100n 0 100p
.control
save v(en) v(xdut.xmacro.asense) v(xsettled.xmacro.asense) v(xdut.ready_buffered)
run
meas tran en_at when v(en)=0.9 rise=1
meas tran a_final avg v(xsettled.xmacro.asense) from=1000n to=1100n
meas tran a_end avg v(xdut.xmacro.asense) from=1090n to=1100n

* Settle time runs from EN to the last sample of node A outside 10 mV of the settled copy. Node A
* still outside at the end of the record gives the whole record after EN, which fails the row.
let outside = (abs(v(xdut.xmacro.asense) - v(xsettled.xmacro.asense)) gt 0.010) * (time gt en_at)
let settle_ns = (vecmax(time * outside) - en_at) * 1e9
let error_end_mv = (a_end - a_final) * 1000
echo "settle_ns = $&settle_ns"
echo "a_final_v = $&a_final"
echo "error_end_mv = $&error_end_mv"

* READY must not rise before node A is within 10 mV of its final value. It is high while the
* damper is off, falls at EN and rises once the wake pulses have ended.
meas tran ready_rise when v(xdut.ready_buffered)=0.9 rise=1 from=800n
let ready_ns = (ready_rise - en_at) * 1e9
let ready_after_settle_ns = ready_ns - settle_ns
echo "ready_ns = $&ready_ns"
echo "ready_after_settle_ns = $&ready_after_settle_ns"
.endc
.end
