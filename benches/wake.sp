dipless-rail wake, step 40 ns after enable, against a disabled copy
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

* ENABLE AT 10 NS, STEP AT 50 NS
Ven_on en_on 0 pwl(0 0 10n 0 10.1n {vdd})
Ven_off en_off 0 0
xon rail_on vddio_on 0 en_on bench_macro
xoff rail_off vddio_off 0 en_off bench_macro
Ilane_on rail_on 0 pwl(0 0 50n 0 51n 20m)
Ilane_off rail_off 0 pwl(0 0 50n 0 51n 20m)
Vlane_copy lane_copy 0 pwl(0 0 50n 0 51n 20m)

.tran 20p 170n 0 50p
.control
save v(rail_on) v(rail_off) v(lane_copy) v(xon.ready_buffered)
run
let lane = v(lane_copy)
let rail_on = v(rail_on)
let rail_off = v(rail_off)
set wr_vecnames
set wr_singlescale
wrdata wake_waves.txt rail_on rail_off lane

* RAIL DISTURBANCE OF THE ENABLE
let before_step = (time gt 10n) * (time lt 50n)
let en_disturb_mv = vecmax(abs(v(rail_on) - v(rail_off)) * before_step) * 1000
echo "en_disturb_mv = $&en_disturb_mv"
meas tran ready_ns when v(xon.ready_buffered)=0.9 rise=1 from=10.1n
.endc
.end
