dipless-rail wake, step a set delay after enable, against a disabled copy
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

* SUPPLIES AND PACKAGES
Vboard_on board_on 0 {vdd}
Vboard_off board_off 0 {vdd}
Vio_on io_on 0 {vddio}
Vio_off io_off 0 {vddio}
xrail_on board_on rail_on 0 bench_rail
xrail_off board_off rail_off 0 bench_rail
xio_on io_on vddio_on 0 bench_rail cdecap=100p
xio_off io_off vddio_off 0 bench_rail cdecap=100p

* ENABLE, THEN THE STEP AT 50 NS
* delay_ns is 40 for the wake row, which is also the wake sweep's 40 ns case.
.param delay_ns=40
.param delay={delay_ns}
.param en_at={50n - delay * 1n}
Ven_on en_on 0 pwl(0 0 {en_at} 0 {en_at + 0.1n} {vdd})
Ven_off en_off 0 0
xon rail_on vddio_on 0 en_on bench_macro
xoff rail_off vddio_off 0 en_off bench_macro
Ilane_on rail_on 0 pwl(0 0 50n 0 51n 20m)
Ilane_off rail_off 0 pwl(0 0 50n 0 51n 20m)
Vlane_copy lane_copy 0 pwl(0 0 50n 0 51n 20m)

* The record runs 200 ns past the step, so the undershoot damper's idle is read after its servo
* has had the whole ring and its tail.
.options klu
.tran 20p 255n 0 50p
.control
save v(rail_on) v(rail_off) v(lane_copy) v(en_on) v(xon.ready_buffered) i(Vio_on)
run
let lane = v(lane_copy)
let rail_on = v(rail_on)
let rail_off = v(rail_off)
set wr_vecnames
set wr_singlescale
wrdata wake_waves.txt rail_on rail_off lane

* RAIL DISTURBANCE OF THE ENABLE
let before_step = (v(en_on) gt 0.5) * (time lt 50n)
let en_disturb_mv = vecmax(abs(v(rail_on) - v(rail_off)) * before_step) * 1000
echo "en_disturb_mv = $&en_disturb_mv"

* READY AND THE UNDERSHOOT DAMPER'S IDLE
meas tran en_rise when v(en_on)=0.5 rise=1
meas tran ready_rise when v(xon.ready_buffered)=0.9 rise=1
let ready_ns = (ready_rise - en_rise) * 1e9
echo "ready_ns = $&ready_ns"

* READY must stay high from its rise through the step and its ring. Its buffer runs from the die
* rail, so it is read against the rail at the same instant.
let after_ready = time gt (ready_rise + 1n)
let ready_min_pct = vecmin(v(xon.ready_buffered) / v(rail_on) * 100 + 1000 * (1 - after_ready))
echo "ready_min_pct = $&ready_min_pct"
meas tran ivddio_late avg i(Vio_on) from=245n to=255n
let ud_idle_ua = abs(ivddio_late) * 1e6
echo "ud_idle_ua = $&ud_idle_ua"
.endc
.end
