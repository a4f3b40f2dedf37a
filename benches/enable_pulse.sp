dipless-rail short low pulses on EN from the enabled state, current 20 us later
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

* FOUR PULSES ON ONE COPY
* The copy starts enabled from its operating point. EN is low for 2, 8, 16 and 50 ns, the first
* low at 100 ns and each later one 20.1 us after the one before, so each starts 100 ns after the
* previous read. One copy keeps the run near 1 GB, where four copies side by side took 3 GB and
* were ended by the kernel beside the other benches. EN comes from a kit buffer on the die rail, as
* a controller would drive it, with 100 ps edges at the buffer's input.
.param t1=100n t2={t1 + 20.1u} t3={t2 + 20.1u} t4={t3 + 20.1u}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}

Vboard board 0 {vdd}
Vio io 0 {vddio}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p
Vctl ctl 0 pwl(0 {vdd} {t1} {vdd} {t1 + 0.1n} 0 {t1 + 2n} 0 {t1 + 2.1n} {vdd}
+ {t2} {vdd} {t2 + 0.1n} 0 {t2 + 8n} 0 {t2 + 8.1n} {vdd}
+ {t3} {vdd} {t3 + 0.1n} 0 {t3 + 16n} 0 {t3 + 16.1n} {vdd}
+ {t4} {vdd} {t4 + 0.1n} 0 {t4 + 50n} 0 {t4 + 50.1n} {vdd})
xdrv ctl 0 0 rail rail en sky130_fd_sc_hd__buf_2
xdut rail vddio 0 en bench_macro

* The step is capped at 10 ns once each wake is over; the servo's slow phase moves in
* microseconds, and the rail's ring is long gone by then.
.options klu
.tran 1n {t4 + 20.1u} 0 10n
.control
save i(Vboard) i(Vio) v(xdut.xmacro.asense) v(xdut.xmacro.vbn) v(en)
run
set wr_vecnames
set wr_singlescale
wrdata enable_pulse_waves.txt i(Vboard) i(Vio) v(xdut.xmacro.asense) v(xdut.xmacro.vbn) v(en)

* EACH PULSE
* The current just before each low shows the state that it starts from. Each rail's current is
* printed apart, and the row takes the sum of magnitudes 19.5 to 20 us after the low.
let before_from = t1 - 50n
let read_from = t1 + 19.5u
let read_to = t1 + 20u
meas tran ivdd_before_2 avg i(Vboard) from=$&before_from to=$&t1
meas tran ivddio_before_2 avg i(Vio) from=$&before_from to=$&t1
meas tran ivdd_2 avg i(Vboard) from=$&read_from to=$&read_to
meas tran ivddio_2 avg i(Vio) from=$&read_from to=$&read_to
meas tran a_2 avg v(xdut.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_2 avg v(xdut.xmacro.vbn) from=$&read_from to=$&read_to
let before_2_ma = (abs(ivdd_before_2) + abs(ivddio_before_2)) * 1000
let vdd_2_ma = abs(ivdd_2) * 1000
let vddio_2_ma = abs(ivddio_2) * 1000
let iq_2_ma = vdd_2_ma + vddio_2_ma
echo "before_2_ma = $&before_2_ma"
echo "vdd_2_ma = $&vdd_2_ma"
echo "vddio_2_ma = $&vddio_2_ma"
echo "iq_2_ma = $&iq_2_ma"
echo "a_2_v = $&a_2"
echo "vbn_2_v = $&vbn_2"

let before_from = t2 - 50n
let read_from = t2 + 19.5u
let read_to = t2 + 20u
meas tran ivdd_before_8 avg i(Vboard) from=$&before_from to=$&t2
meas tran ivddio_before_8 avg i(Vio) from=$&before_from to=$&t2
meas tran ivdd_8 avg i(Vboard) from=$&read_from to=$&read_to
meas tran ivddio_8 avg i(Vio) from=$&read_from to=$&read_to
meas tran a_8 avg v(xdut.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_8 avg v(xdut.xmacro.vbn) from=$&read_from to=$&read_to
let before_8_ma = (abs(ivdd_before_8) + abs(ivddio_before_8)) * 1000
let vdd_8_ma = abs(ivdd_8) * 1000
let vddio_8_ma = abs(ivddio_8) * 1000
let iq_8_ma = vdd_8_ma + vddio_8_ma
echo "before_8_ma = $&before_8_ma"
echo "vdd_8_ma = $&vdd_8_ma"
echo "vddio_8_ma = $&vddio_8_ma"
echo "iq_8_ma = $&iq_8_ma"
echo "a_8_v = $&a_8"
echo "vbn_8_v = $&vbn_8"

let before_from = t3 - 50n
let read_from = t3 + 19.5u
let read_to = t3 + 20u
meas tran ivdd_before_16 avg i(Vboard) from=$&before_from to=$&t3
meas tran ivddio_before_16 avg i(Vio) from=$&before_from to=$&t3
meas tran ivdd_16 avg i(Vboard) from=$&read_from to=$&read_to
meas tran ivddio_16 avg i(Vio) from=$&read_from to=$&read_to
meas tran a_16 avg v(xdut.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_16 avg v(xdut.xmacro.vbn) from=$&read_from to=$&read_to
let before_16_ma = (abs(ivdd_before_16) + abs(ivddio_before_16)) * 1000
let vdd_16_ma = abs(ivdd_16) * 1000
let vddio_16_ma = abs(ivddio_16) * 1000
let iq_16_ma = vdd_16_ma + vddio_16_ma
echo "before_16_ma = $&before_16_ma"
echo "vdd_16_ma = $&vdd_16_ma"
echo "vddio_16_ma = $&vddio_16_ma"
echo "iq_16_ma = $&iq_16_ma"
echo "a_16_v = $&a_16"
echo "vbn_16_v = $&vbn_16"

let before_from = t4 - 50n
let read_from = t4 + 19.5u
let read_to = t4 + 20u
meas tran ivdd_before_50 avg i(Vboard) from=$&before_from to=$&t4
meas tran ivddio_before_50 avg i(Vio) from=$&before_from to=$&t4
meas tran ivdd_50 avg i(Vboard) from=$&read_from to=$&read_to
meas tran ivddio_50 avg i(Vio) from=$&read_from to=$&read_to
meas tran a_50 avg v(xdut.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_50 avg v(xdut.xmacro.vbn) from=$&read_from to=$&read_to
let before_50_ma = (abs(ivdd_before_50) + abs(ivddio_before_50)) * 1000
let vdd_50_ma = abs(ivdd_50) * 1000
let vddio_50_ma = abs(ivddio_50) * 1000
let iq_50_ma = vdd_50_ma + vddio_50_ma
echo "before_50_ma = $&before_50_ma"
echo "vdd_50_ma = $&vdd_50_ma"
echo "vddio_50_ma = $&vddio_50_ma"
echo "iq_50_ma = $&iq_50_ma"
echo "a_50_v = $&a_50"
echo "vbn_50_v = $&vbn_50"

* WORST PULSE
let iq_short = (iq_2_ma gt iq_8_ma) * iq_2_ma + (iq_2_ma le iq_8_ma) * iq_8_ma
let iq_long = (iq_16_ma gt iq_50_ma) * iq_16_ma + (iq_16_ma le iq_50_ma) * iq_50_ma
let iq_ma = (iq_short gt iq_long) * iq_short + (iq_short le iq_long) * iq_long
echo "iq_ma = $&iq_ma"
.endc
.end
