dipless-rail wake sweep, the step 0 to 30 ns after enable, against one disabled copy
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

* SUPPLIES AND PACKAGES
Vboard_off board_off 0 {vdd}
Vio_off io_off 0 {vddio}
xrail_off board_off rail_off 0 bench_rail
xio_off io_off vddio_off 0 bench_rail cdecap=100p
Vboard_d0 board_d0 0 {vdd}
Vio_d0 io_d0 0 {vddio}
xrail_d0 board_d0 rail_d0 0 bench_rail
xio_d0 io_d0 vddio_d0 0 bench_rail cdecap=100p
Vboard_d10 board_d10 0 {vdd}
Vio_d10 io_d10 0 {vddio}
xrail_d10 board_d10 rail_d10 0 bench_rail
xio_d10 io_d10 vddio_d10 0 bench_rail cdecap=100p
Vboard_d20 board_d20 0 {vdd}
Vio_d20 io_d20 0 {vddio}
xrail_d20 board_d20 rail_d20 0 bench_rail
xio_d20 io_d20 vddio_d20 0 bench_rail cdecap=100p
Vboard_d30 board_d30 0 {vdd}
Vio_d30 io_d30 0 {vddio}
xrail_d30 board_d30 rail_d30 0 bench_rail
xio_d30 io_d30 vddio_d30 0 bench_rail cdecap=100p

* ENABLES, THEN THE STEP AT 50 NS
* The disabled copy does not depend on the delay, so one copy serves the four enabled ones. The
* wake bench's own run is the 40 ns case.
Ven_off en_off 0 0
Ven_d0 en_d0 0 pwl(0 0 50n 0 50.1n {vdd})
Ven_d10 en_d10 0 pwl(0 0 40n 0 40.1n {vdd})
Ven_d20 en_d20 0 pwl(0 0 30n 0 30.1n {vdd})
Ven_d30 en_d30 0 pwl(0 0 20n 0 20.1n {vdd})
xoff rail_off vddio_off 0 en_off bench_macro
xd0 rail_d0 vddio_d0 0 en_d0 bench_macro
xd10 rail_d10 vddio_d10 0 en_d10 bench_macro
xd20 rail_d20 vddio_d20 0 en_d20 bench_macro
xd30 rail_d30 vddio_d30 0 en_d30 bench_macro
Ilane_off rail_off 0 pwl(0 0 50n 0 51n 20m)
Ilane_d0 rail_d0 0 pwl(0 0 50n 0 51n 20m)
Ilane_d10 rail_d10 0 pwl(0 0 50n 0 51n 20m)
Ilane_d20 rail_d20 0 pwl(0 0 50n 0 51n 20m)
Ilane_d30 rail_d30 0 pwl(0 0 50n 0 51n 20m)
Vlane_copy lane_copy 0 pwl(0 0 50n 0 51n 20m)

* The record runs 200 ns past the step, so the undershoot damper's idle is read after its servo
* has had the whole ring and its tail.
.options klu
.tran 20p 255n 0 50p
.control
save v(rail_off) v(rail_d0) v(rail_d10) v(rail_d20) v(rail_d30) v(lane_copy) i(Vio_d0) i(Vio_d10) i(Vio_d20) i(Vio_d30)
run
let lane = v(lane_copy)
let rail_off = v(rail_off)
let rail_d0 = v(rail_d0)
let rail_d10 = v(rail_d10)
let rail_d20 = v(rail_d20)
let rail_d30 = v(rail_d30)
set wr_vecnames
set wr_singlescale
wrdata wake_sweep_waves.txt rail_off rail_d0 rail_d10 rail_d20 rail_d30 lane

* UNDERSHOOT DAMPER'S IDLE AFTER EACH STEP
meas tran ivddio_d0 avg i(Vio_d0) from=245n to=255n
meas tran ivddio_d10 avg i(Vio_d10) from=245n to=255n
meas tran ivddio_d20 avg i(Vio_d20) from=245n to=255n
meas tran ivddio_d30 avg i(Vio_d30) from=245n to=255n
let ud_idle_d0_ua = abs(ivddio_d0) * 1e6
let ud_idle_d10_ua = abs(ivddio_d10) * 1e6
let ud_idle_d20_ua = abs(ivddio_d20) * 1e6
let ud_idle_d30_ua = abs(ivddio_d30) * 1e6
echo "ud_idle_d0_ua = $&ud_idle_d0_ua"
echo "ud_idle_d10_ua = $&ud_idle_d10_ua"
echo "ud_idle_d20_ua = $&ud_idle_d20_ua"
echo "ud_idle_d30_ua = $&ud_idle_d30_ua"
.endc
.end
