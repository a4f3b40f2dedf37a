dipless-rail model: 20 mA wake step on the enabled macro, for the model's comparison
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bench_rail.inc"
.include "@ROOT@/benches/bench_macro.inc"
.include "@ROOT@/cells/dipless_rail.spice"

* SUPPLIES AND PACKAGE
Vboard board 0 {vdd}
Vio io 0 {vddio}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p

* ENABLED MACRO AND LANE STEP
* As the step bench's enabled copy: 20 mA in 1 ns at 20 ns, recorded 120 ns past the step.
Ven en 0 {vdd}
xon rail vddio 0 en bench_macro
Ilane rail 0 pwl(0 0 20n 0 21n 20m)
Vlane_copy lane_copy 0 pwl(0 0 20n 0 21n 20m)

.options klu
.tran 20p 140n 0 100p
.control
set num_threads=1
save v(rail) v(lane_copy) v(xon.xmacro.asense)
run
let rail = v(rail)
let lane = v(lane_copy)
let asense = v(xon.xmacro.asense)
set wr_vecnames
set wr_singlescale
wrdata step_waves.txt rail lane asense
.endc
.end
