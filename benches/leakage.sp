dipless-rail disabled leakage, EN and TEST low
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

Vboard board 0 {vdd}
Vio io 0 {vddio}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p
Ven en 0 0
xdut rail vddio 0 en bench_macro

.options klu
.tran 100p 400n 0 1n
.control
save i(Vboard) i(Vio)
run
meas tran ivdd avg i(Vboard) from=300n to=400n
meas tran ivddio avg i(Vio) from=300n to=400n
let ivdd_ua = abs(ivdd) * 1e6
let ivddio_ua = abs(ivddio) * 1e6
let ileak_ua = ivdd_ua + ivddio_ua
echo "ileak_ua = $&ileak_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ivddio_ua = $&ivddio_ua"
.endc
.end
