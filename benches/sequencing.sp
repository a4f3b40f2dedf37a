dipless-rail supply sequencing: each rail absent while the other is at its maximum
.include benches/bench_rail.inc
.include benches/bench_macro.inc
.include cells/dipless_rail.spice

* SUPPLIES
* Copy a has VDDIO absent and copy b has VDD absent, each with the other rail at its maximum.
* The present rail ramps up in the first 100 ns, as at power-up, because an operating point with
* the rail already up can settle the level shifters in a state that no ramp reaches. Each window
* starts at least 200 ns after a ramp, so the package ring has died away, and after the power-on
* detector's delay (at most 600 ns from its trip). EN rises at 800 ns, and the missing rail comes
* up from 1200 to 1250 ns with EN still high. The enabled current is read from 2400 to 2500 ns,
* after the detector's delay and the wake.
Vboard_a board_a 0 pwl(0 0 100n 1.98)
Vio_a io_a 0 pwl(0 0 1200n 0 1250n 3.6)
Vboard_b board_b 0 pwl(0 0 1200n 0 1250n 1.98)
Vio_b io_b 0 pwl(0 0 100n 3.6)
xrail_a board_a rail_a 0 bench_rail
xio_a io_a vddio_a 0 bench_rail cdecap=100p
xrail_b board_b rail_b 0 bench_rail
xio_b io_b vddio_b 0 bench_rail cdecap=100p

* MACROS
Ven en 0 pwl(0 0 800n 0 800.1n 1.98)
xa rail_a vddio_a 0 en bench_macro
xb rail_b vddio_b 0 en bench_macro

.options klu
.tran 100p 2500n 0 1n
.control
save i(Vboard_a) i(Vio_a) i(Vboard_b) i(Vio_b)
run
meas tran ivdd_a_off avg i(Vboard_a) from=750n to=800n
meas tran ivddio_a_off avg i(Vio_a) from=750n to=800n
meas tran ivdd_b_off avg i(Vboard_b) from=750n to=800n
meas tran ivddio_b_off avg i(Vio_b) from=750n to=800n
meas tran ivdd_a_on avg i(Vboard_a) from=1100n to=1200n
meas tran ivddio_a_on avg i(Vio_a) from=1100n to=1200n
meas tran ivdd_b_on avg i(Vboard_b) from=1100n to=1200n
meas tran ivddio_b_on avg i(Vio_b) from=1100n to=1200n
meas tran ivdd_a_up avg i(Vboard_a) from=2400n to=2500n
meas tran ivddio_a_up avg i(Vio_a) from=2400n to=2500n
meas tran ivdd_b_up avg i(Vboard_b) from=2400n to=2500n
meas tran ivddio_b_up avg i(Vio_b) from=2400n to=2500n

* EN LOW
let noio_off_vdd_ua = abs(ivdd_a_off) * 1e6
let noio_off_vddio_ua = abs(ivddio_a_off) * 1e6
let nocore_off_vdd_ua = abs(ivdd_b_off) * 1e6
let nocore_off_vddio_ua = abs(ivddio_b_off) * 1e6
echo "noio_off_vdd_ua = $&noio_off_vdd_ua"
echo "noio_off_vddio_ua = $&noio_off_vddio_ua"
echo "nocore_off_vdd_ua = $&nocore_off_vdd_ua"
echo "nocore_off_vddio_ua = $&nocore_off_vddio_ua"

* EN HIGH, ONE RAIL ABSENT
let noio_on_vddio_ua = abs(ivddio_a_on) * 1e6
let noio_on_vdd_ma = abs(ivdd_a_on) * 1000
let nocore_on_vdd_ua = abs(ivdd_b_on) * 1e6
let nocore_on_vddio_ma = abs(ivddio_b_on) * 1000
echo "noio_on_vddio_ua = $&noio_on_vddio_ua"
echo "noio_on_vdd_ma = $&noio_on_vdd_ma"
echo "nocore_on_vdd_ua = $&nocore_on_vdd_ua"
echo "nocore_on_vddio_ma = $&nocore_on_vddio_ma"

* BOTH RAILS UP AGAIN
let noio_up_iq_ma = (abs(ivdd_a_up) + abs(ivddio_a_up)) * 1000
let nocore_up_iq_ma = (abs(ivdd_b_up) + abs(ivddio_b_up)) * 1000
echo "noio_up_iq_ma = $&noio_up_iq_ma"
echo "nocore_up_iq_ma = $&nocore_up_iq_ma"
.endc
.end
