dipless-rail enabled quiescent current, clocks stopped and test mode off
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

Vboard board 0 {vdd}
Vio io 0 {vddio}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p
Ven en 0 {vdd}
xdut rail vddio 0 en bench_macro

* The mean is taken from a transient after settling, because a failed operating point would
* silently leave the bias in a wrong state.
.options klu
.tran 100p 400n 0 1n
.control
save i(Vboard) i(Vio) v(rail)
run
meas tran ivdd avg i(Vboard) from=300n to=400n
meas tran ivddio avg i(Vio) from=300n to=400n
let ivdd_ma = abs(ivdd) * 1000
let ivddio_ma = abs(ivddio) * 1000
let iq_ma = ivdd_ma + ivddio_ma
echo "iq_ma = $&iq_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "ivddio_ma = $&ivddio_ma"
.endc
.end
