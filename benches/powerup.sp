dipless-rail power-up with EN tied to VDD, three supply orders against a copy from its operating point
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

* SUPPLY ORDERS
* Copy a ramps both rails from 0 in 1 us together, copy b ramps VDD first and VDDIO 1 us later,
* and copy c ramps VDDIO first and VDD 1 us later. EN is tied to each copy's die rail through the
* bench's 1 kohm, so no copy sees an EN edge. The last ramp ends at 2 us, and the rows are read
* 3 us later. The 100 us ramp outside CI sets ramp with signoff sim --at, and every time scales.
.param ramp=1u
.csparam ramp_time={ramp}
Vboard_a board_a 0 pwl(0 0 {ramp} {vdd})
Vio_a io_a 0 pwl(0 0 {ramp} {vddio})
Vboard_b board_b 0 pwl(0 0 {ramp} {vdd})
Vio_b io_b 0 pwl(0 0 {ramp} 0 {2*ramp} {vddio})
Vboard_c board_c 0 pwl(0 0 {ramp} 0 {2*ramp} {vdd})
Vio_c io_c 0 pwl(0 0 {ramp} {vddio})
xrail_a board_a rail_a 0 bench_rail
xio_a io_a vddio_a 0 bench_rail cdecap=100p
xrail_b board_b rail_b 0 bench_rail
xio_b io_b vddio_b 0 bench_rail cdecap=100p
xrail_c board_c rail_c 0 bench_rail
xio_c io_c vddio_c 0 bench_rail cdecap=100p
xa rail_a vddio_a 0 rail_a bench_macro
xb rail_b vddio_b 0 rail_b bench_macro
xc rail_c vddio_c 0 rail_c bench_macro

* SETTLED COPY
* Both rails and EN at their final values from the operating point on, the state that every
* ramped copy must reach.
Vboard_s board_s 0 {vdd}
Vio_s io_s 0 {vddio}
xrail_s board_s rail_s 0 bench_rail
xio_s io_s vddio_s 0 bench_rail cdecap=100p
xs rail_s vddio_s 0 rail_s bench_macro

.options klu
.tran {ramp/1000} {5*ramp} 0 {ramp/100}
.control
save i(Vboard_a) i(Vio_a) i(Vboard_b) i(Vio_b) i(Vboard_c) i(Vio_c) i(Vboard_s) i(Vio_s)
+ v(xa.xmacro.asense) v(xb.xmacro.asense) v(xc.xmacro.asense) v(xs.xmacro.asense)
+ v(xa.ready_buffered) v(xb.ready_buffered) v(xc.ready_buffered) v(xs.ready_buffered)
+ v(xa.xmacro.vbn) v(xa.xmacro.vbp) v(rail_a)
run
let read_from = 4.9 * ramp_time
let read_to = 5 * ramp_time
meas tran a_settled avg v(xs.xmacro.asense) from=$&read_from to=$&read_to
meas tran iq_settled_vdd avg i(Vboard_s) from=$&read_from to=$&read_to
meas tran iq_settled_vddio avg i(Vio_s) from=$&read_from to=$&read_to
let settled_ma = (abs(iq_settled_vdd) + abs(iq_settled_vddio)) * 1000
echo "a_settled_v = $&a_settled"
echo "settled_iq_ma = $&settled_ma"

* EACH SUPPLY ORDER
* Each rail's current is printed apart and the row takes the sum of magnitudes, so a current from
* VDDIO into VDD cannot cancel.
meas tran ivdd_a avg i(Vboard_a) from=$&read_from to=$&read_to
meas tran ivddio_a avg i(Vio_a) from=$&read_from to=$&read_to
meas tran a_end_a avg v(xa.xmacro.asense) from=$&read_from to=$&read_to
meas tran ready_end_a min v(xa.ready_buffered) from=$&read_from to=$&read_to
let vdd_a_ma = abs(ivdd_a) * 1000
let vddio_a_ma = abs(ivddio_a) * 1000
let iq_a_ma = vdd_a_ma + vddio_a_ma
let a_error_a_mv = abs(a_end_a - a_settled) * 1000
echo "vdd_a_ma = $&vdd_a_ma"
echo "vddio_a_ma = $&vddio_a_ma"
echo "iq_a_ma = $&iq_a_ma"
echo "a_a_v = $&a_end_a"
echo "a_error_a_mv = $&a_error_a_mv"
echo "ready_a_v = $&ready_end_a"

meas tran ivdd_b avg i(Vboard_b) from=$&read_from to=$&read_to
meas tran ivddio_b avg i(Vio_b) from=$&read_from to=$&read_to
meas tran a_end_b avg v(xb.xmacro.asense) from=$&read_from to=$&read_to
meas tran ready_end_b min v(xb.ready_buffered) from=$&read_from to=$&read_to
let vdd_b_ma = abs(ivdd_b) * 1000
let vddio_b_ma = abs(ivddio_b) * 1000
let iq_b_ma = vdd_b_ma + vddio_b_ma
let a_error_b_mv = abs(a_end_b - a_settled) * 1000
echo "vdd_b_ma = $&vdd_b_ma"
echo "vddio_b_ma = $&vddio_b_ma"
echo "iq_b_ma = $&iq_b_ma"
echo "a_b_v = $&a_end_b"
echo "a_error_b_mv = $&a_error_b_mv"
echo "ready_b_v = $&ready_end_b"

meas tran ivdd_c avg i(Vboard_c) from=$&read_from to=$&read_to
meas tran ivddio_c avg i(Vio_c) from=$&read_from to=$&read_to
meas tran a_end_c avg v(xc.xmacro.asense) from=$&read_from to=$&read_to
meas tran ready_end_c min v(xc.ready_buffered) from=$&read_from to=$&read_to
let vdd_c_ma = abs(ivdd_c) * 1000
let vddio_c_ma = abs(ivddio_c) * 1000
let iq_c_ma = vdd_c_ma + vddio_c_ma
let a_error_c_mv = abs(a_end_c - a_settled) * 1000
echo "vdd_c_ma = $&vdd_c_ma"
echo "vddio_c_ma = $&vddio_c_ma"
echo "iq_c_ma = $&iq_c_ma"
echo "a_c_v = $&a_end_c"
echo "a_error_c_mv = $&a_error_c_mv"
echo "ready_c_v = $&ready_end_c"

* WORST ORDER
let iq_ab = (iq_a_ma gt iq_b_ma) * iq_a_ma + (iq_a_ma le iq_b_ma) * iq_b_ma
let iq_ma = (iq_ab gt iq_c_ma) * iq_ab + (iq_ab le iq_c_ma) * iq_c_ma
let error_ab = (a_error_a_mv gt a_error_b_mv) * a_error_a_mv + (a_error_a_mv le a_error_b_mv) * a_error_b_mv
let a_error_mv = (error_ab gt a_error_c_mv) * error_ab + (error_ab le a_error_c_mv) * a_error_c_mv
echo "iq_ma = $&iq_ma"
echo "a_error_mv = $&a_error_mv"
.endc
.end
