dipless-rail 20 mA wake step, enabled and disabled copies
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

* ENABLED AND DISABLED COPIES
Ven_on en_on 0 {vdd}
Ven_off en_off 0 0
xon rail_on vddio_on 0 en_on bench_macro
xoff rail_off vddio_off 0 en_off bench_macro

* LANE STEP
* 20 mA in 1 ns at 20 ns. The record runs 120 ns past the step, five decay times of the undamped
* tank, and a copy of the lane current goes into the record so the measurement finds the step itself.
* The step-size check outside CI sets istep with signoff sim --at.
.param istep=20m
Ilane_on rail_on 0 pwl(0 0 20n 0 21n {istep})
Ilane_off rail_off 0 pwl(0 0 20n 0 21n {istep})
Vlane_copy lane_copy 0 pwl(0 0 20n 0 21n {istep})

.options klu
.tran 20p 140n 0 100p
.control
save v(rail_on) v(rail_off) v(lane_copy) v(xon.xmacro.asense) v(xon.xmacro.vbn) v(xon.ready_buffered)
run
let lane = v(lane_copy)
let rail_on = v(rail_on)
let rail_off = v(rail_off)
let asense = v(xon.xmacro.asense)
set wr_vecnames
set wr_singlescale
wrdata step_waves.txt rail_on rail_off lane asense

* NODE A AND VBN DURING THE RING
meas tran a_idle avg v(xon.xmacro.asense) from=10n to=19n
meas tran vbn_idle avg v(xon.xmacro.vbn) from=10n to=19n
let after = time gt 20n
let a_floor_mv = (vecmin(v(xon.xmacro.asense) + 10 * (1 - after)) - a_idle) * 1000
let vbn_swing_mv = vecmax(abs(v(xon.xmacro.vbn) - vbn_idle) * after) * 1000
echo "a_floor_mv = $&a_floor_mv"
echo "vbn_swing_mv = $&vbn_swing_mv"

* READY THROUGH THE STEP
* READY's buffer runs from the die rail, so READY is read against the rail at the same instant.
let ready_min_pct = vecmin(v(xon.ready_buffered) / v(rail_on) * 100 + 1000 * (1 - after))
echo "ready_min_pct = $&ready_min_pct"
.endc
.end
