dipless-rail short low pulses on EN from the enabled state, current 20 us later
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

* FOUR COPIES
* Each copy starts enabled from its operating point, and EN falls at 100 ns and rises again 2, 8,
* 16 or 50 ns later. EN comes from a kit buffer on the copy's die rail, as a controller would drive
* it, with 100 ps edges at the buffer's input.
.param t_low=100n
.csparam read_from={t_low + 19.5u}
.csparam read_to={t_low + 20u}

Vboard_2 board_2 0 {vdd}
Vio_2 io_2 0 {vddio}
xrail_2 board_2 rail_2 0 bench_rail
xio_2 io_2 vddio_2 0 bench_rail cdecap=100p
Vctl_2 ctl_2 0 pwl(0 {vdd} {t_low} {vdd} {t_low + 0.1n} 0 {t_low + 2n} 0 {t_low + 2.1n} {vdd})
xdrv_2 ctl_2 0 0 rail_2 rail_2 en_2 sky130_fd_sc_hd__buf_2
x2 rail_2 vddio_2 0 en_2 bench_macro

Vboard_8 board_8 0 {vdd}
Vio_8 io_8 0 {vddio}
xrail_8 board_8 rail_8 0 bench_rail
xio_8 io_8 vddio_8 0 bench_rail cdecap=100p
Vctl_8 ctl_8 0 pwl(0 {vdd} {t_low} {vdd} {t_low + 0.1n} 0 {t_low + 8n} 0 {t_low + 8.1n} {vdd})
xdrv_8 ctl_8 0 0 rail_8 rail_8 en_8 sky130_fd_sc_hd__buf_2
x8 rail_8 vddio_8 0 en_8 bench_macro

Vboard_16 board_16 0 {vdd}
Vio_16 io_16 0 {vddio}
xrail_16 board_16 rail_16 0 bench_rail
xio_16 io_16 vddio_16 0 bench_rail cdecap=100p
Vctl_16 ctl_16 0 pwl(0 {vdd} {t_low} {vdd} {t_low + 0.1n} 0 {t_low + 16n} 0 {t_low + 16.1n} {vdd})
xdrv_16 ctl_16 0 0 rail_16 rail_16 en_16 sky130_fd_sc_hd__buf_2
x16 rail_16 vddio_16 0 en_16 bench_macro

Vboard_50 board_50 0 {vdd}
Vio_50 io_50 0 {vddio}
xrail_50 board_50 rail_50 0 bench_rail
xio_50 io_50 vddio_50 0 bench_rail cdecap=100p
Vctl_50 ctl_50 0 pwl(0 {vdd} {t_low} {vdd} {t_low + 0.1n} 0 {t_low + 50n} 0 {t_low + 50.1n} {vdd})
xdrv_50 ctl_50 0 0 rail_50 rail_50 en_50 sky130_fd_sc_hd__buf_2
x50 rail_50 vddio_50 0 en_50 bench_macro

* The step is capped at 10 ns once the wake is over; the servo's slow phase moves in microseconds,
* and the rail's ring is long gone by then.
.options klu
.tran 1n 20.2u 0 10n
.control
save i(Vboard_2) i(Vio_2) i(Vboard_8) i(Vio_8) i(Vboard_16) i(Vio_16) i(Vboard_50) i(Vio_50)
+ v(x2.xmacro.asense) v(x8.xmacro.asense) v(x16.xmacro.asense) v(x50.xmacro.asense)
+ v(x2.xmacro.vbn) v(x8.xmacro.vbn) v(x16.xmacro.vbn) v(x50.xmacro.vbn)
+ v(x2.ready_buffered) v(x8.ready_buffered) v(x16.ready_buffered) v(x50.ready_buffered)
+ v(en_2) v(en_8) v(en_16) v(en_50)
run
set wr_vecnames
set wr_singlescale
wrdata enable_pulse_waves.txt i(Vboard_8) i(Vio_8) v(x8.xmacro.asense) v(x8.xmacro.vbn) v(en_8)

* BEFORE THE PULSE
* Each copy's current just before EN falls, so the figures 20 us later have a reference.
meas tran ivdd_before avg i(Vboard_8) from=50n to=100n
meas tran ivddio_before avg i(Vio_8) from=50n to=100n
let before_ma = (abs(ivdd_before) + abs(ivddio_before)) * 1000
echo "before_ma = $&before_ma"

* EACH PULSE
* Each rail's current is printed apart, and the row takes the sum of magnitudes.
meas tran ivdd_2 avg i(Vboard_2) from=$&read_from to=$&read_to
meas tran ivddio_2 avg i(Vio_2) from=$&read_from to=$&read_to
meas tran a_2 avg v(x2.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_2 avg v(x2.xmacro.vbn) from=$&read_from to=$&read_to
let vdd_2_ma = abs(ivdd_2) * 1000
let vddio_2_ma = abs(ivddio_2) * 1000
let iq_2_ma = vdd_2_ma + vddio_2_ma
echo "vdd_2_ma = $&vdd_2_ma"
echo "vddio_2_ma = $&vddio_2_ma"
echo "iq_2_ma = $&iq_2_ma"
echo "a_2_v = $&a_2"
echo "vbn_2_v = $&vbn_2"

meas tran ivdd_8 avg i(Vboard_8) from=$&read_from to=$&read_to
meas tran ivddio_8 avg i(Vio_8) from=$&read_from to=$&read_to
meas tran a_8 avg v(x8.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_8 avg v(x8.xmacro.vbn) from=$&read_from to=$&read_to
let vdd_8_ma = abs(ivdd_8) * 1000
let vddio_8_ma = abs(ivddio_8) * 1000
let iq_8_ma = vdd_8_ma + vddio_8_ma
echo "vdd_8_ma = $&vdd_8_ma"
echo "vddio_8_ma = $&vddio_8_ma"
echo "iq_8_ma = $&iq_8_ma"
echo "a_8_v = $&a_8"
echo "vbn_8_v = $&vbn_8"

meas tran ivdd_16 avg i(Vboard_16) from=$&read_from to=$&read_to
meas tran ivddio_16 avg i(Vio_16) from=$&read_from to=$&read_to
meas tran a_16 avg v(x16.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_16 avg v(x16.xmacro.vbn) from=$&read_from to=$&read_to
let vdd_16_ma = abs(ivdd_16) * 1000
let vddio_16_ma = abs(ivddio_16) * 1000
let iq_16_ma = vdd_16_ma + vddio_16_ma
echo "vdd_16_ma = $&vdd_16_ma"
echo "vddio_16_ma = $&vddio_16_ma"
echo "iq_16_ma = $&iq_16_ma"
echo "a_16_v = $&a_16"
echo "vbn_16_v = $&vbn_16"

meas tran ivdd_50 avg i(Vboard_50) from=$&read_from to=$&read_to
meas tran ivddio_50 avg i(Vio_50) from=$&read_from to=$&read_to
meas tran a_50 avg v(x50.xmacro.asense) from=$&read_from to=$&read_to
meas tran vbn_50 avg v(x50.xmacro.vbn) from=$&read_from to=$&read_to
let vdd_50_ma = abs(ivdd_50) * 1000
let vddio_50_ma = abs(ivddio_50) * 1000
let iq_50_ma = vdd_50_ma + vddio_50_ma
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
