comparator block bench

* SUPPLIES
* The rail is also the compared input. The offset has its own bench, cmp_offset.
Vrail rail 0 {vdd}
Vlogic logic 0 {vdd}

* CLOCK
* The bench clock is gated by a kit and2 so that it can stop low while the threshold settles.
Vclocksource clocksource 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Vgate gate 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 90n 0 90.05n {vdd} 130n {vdd} 130.05n 0 200n 0 200.05n {vdd})
Xgate clocksource gate 0 0 logic logic clk sky130_fd_sc_hd__and2_1

* THRESHOLD
* Plus 5 mV, minus 5 mV while the clock is stopped, then plus 5 mV again.
Vthreshold threshold 0 pwl(0 {vdd+5m} 21n {vdd+5m} 22n {vdd-5m} 131n {vdd-5m} 132n {vdd+5m})
Rtester threshold inn 1k

* BLOCKS AND LOADS
Xcmp rail 0 clk rail inn out logic dr_cmp
Xflop clocksource out 0 0 logic logic flopq sky130_fd_sc_hd__dfxtp_1

* 1 MV COMPARATOR
* A second comparator, on its own supply and clock gate, decides 1 mV beyond its own trip point.
* The trip point is found first because the schematic's systematic offset (0.6 mV at tt and
* 1.5 mV at ff_hot) is not small against 1 mV. It is taken at the first edge after a stopped
* clock, as the decisions are, since the kickback moves the filtered threshold by up to 1.4 mV
* once the clock runs. This clock gives single edges at 90.5 ns and 200.5 ns, and presets the
* output low from 0 ns and high from 120 ns.
* The trial levels are the threshold's height above the rail.
.param rise_trial=-1m fall_trial=1m
Vrail_1mv rail_1mv 0 {vdd}
Vgate_1mv gate_1mv 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 90n 0 90.05n {vdd} 92n {vdd} 92.05n 0
+ 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0 200n 0 200.05n {vdd})
Xgate_1mv clocksource gate_1mv 0 0 logic logic clk_1mv sky130_fd_sc_hd__and2_1
Vthreshold_1mv threshold_1mv 0 pwl(0 {vdd+5m} 21n {vdd+5m} 22n {vdd+rise_trial} 100n {vdd+rise_trial}
+ 101n {vdd-5m} 131n {vdd-5m} 132n {vdd+fall_trial})
Rtester_1mv threshold_1mv inn_1mv 1k
Xcmp_1mv rail_1mv 0 clk_1mv rail_1mv inn_1mv out_1mv logic dr_cmp
Xflop_1mv clocksource out_1mv 0 0 logic logic flopq_1mv sky130_fd_sc_hd__dfxtp_1

* 100 MV COMPARATOR
* The rail passes VTH by far more than 5 mV in a step's dip, so the fastest decision is taken at
* 100 mV.
Vrail_100mv rail_100mv 0 {vdd}
Xgate_100mv clocksource gate 0 0 logic logic clk_100mv sky130_fd_sc_hd__and2_1
Vthreshold_100mv threshold_100mv 0 pwl(0 {vdd+100m} 21n {vdd+100m} 22n {vdd-100m} 131n {vdd-100m}
+ 132n {vdd+100m})
Rtester_100mv threshold_100mv inn_100mv 1k
Xcmp_100mv rail_100mv 0 clk_100mv rail_100mv inn_100mv out_100mv logic dr_cmp
Xflop_100mv clocksource out_100mv 0 0 logic logic flopq_100mv sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* TRIP POINTS
* Bisection on the rise and the fall trial together, each a full run. The output read 8.5 ns after
* the rise trial and 1.9 ns after the fall trial tells on which side of its trip point the trial
* was. Five halvings of the 5 mV bracket leave the trip point within 0.08 mV.
let half_supply = 0
let rise_low = -3.5m
let rise_high = 1.5m
let fall_low = -3.5m
let fall_high = 1.5m
let halvings = 0
while halvings lt 5
  let rise_try = (rise_low + rise_high) / 2
  let fall_try = (fall_low + fall_high) / 2
  alterparam rise_trial = $&rise_try
  alterparam fall_trial = $&fall_try
  reset
  run
  meas tran rise_out find v(out_1mv) at=99n
  meas tran fall_out find v(out_1mv) at=202.4n
  let half_supply = v(rail_1mv)[0] / 2
  if rise_out gt half_supply
    let rise_low = rise_try
  else
    let rise_high = rise_try
  end
  if fall_out gt half_supply
    let fall_low = fall_try
  else
    let fall_high = fall_try
  end
  let halvings = halvings + 1
end
let trip_rise = (rise_low + rise_high) / 2
let trip_fall = (fall_low + fall_high) / 2
let trip_rise_mv = trip_rise * 1e3
let trip_fall_mv = trip_fall * 1e3
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"

* DECISION AT 1 MV
let rise_try = trip_rise - 1m
let fall_try = trip_fall + 1m
alterparam rise_trial = $&rise_try
alterparam fall_trial = $&fall_try
reset
run
let half_supply = v(rail_1mv)[0] / 2
meas tran rise_1mv trig v(clk_1mv) val=$&half_supply rise=1 td=89n targ v(out_1mv) val=$&half_supply rise=1 td=89n
meas tran fall_1mv trig v(clk_1mv) val=$&half_supply rise=1 td=199n targ v(out_1mv) val=$&half_supply fall=1 td=199n

* FASTEST DECISION
meas tran rise_5mv trig v(clk) val=$&half_supply rise=1 td=89n targ v(out) val=$&half_supply rise=1 td=89n
meas tran fall_5mv trig v(clk) val=$&half_supply rise=1 td=199n targ v(out) val=$&half_supply fall=1 td=199n
meas tran rise_100mv trig v(clk_100mv) val=$&half_supply rise=1 td=89n targ v(out_100mv) val=$&half_supply rise=1 td=89n
meas tran fall_100mv trig v(clk_100mv) val=$&half_supply rise=1 td=199n targ v(out_100mv) val=$&half_supply fall=1 td=199n
let fastest = rise_1mv
foreach case fall_1mv rise_5mv fall_5mv rise_100mv fall_100mv
  if $case lt fastest
    let fastest = $case
  end
end

* FIGURES
* Each 1 mV trial must start from the opposite output and change it. A measure that caught an
* edge of another trial would read a negative or far too long time.
meas tran before_rise find v(out_1mv) at=90n
meas tran after_rise find v(out_1mv) at=99n
meas tran before_fall find v(out_1mv) at=200n
meas tran after_fall find v(out_1mv) at=202.4n
let trials_valid = (before_rise lt half_supply) * (after_rise gt half_supply)
let trials_valid = trials_valid * (before_fall gt half_supply) * (after_fall lt half_supply)
let trials_valid = trials_valid * (fastest gt 0) * (rise_1mv lt 2n) * (fall_1mv lt 2n)
if trials_valid
  let decision_1mv_rise_ns = rise_1mv * 1e9
  let decision_1mv_fall_ns = fall_1mv * 1e9
  let decision_1mv_ns = decision_1mv_rise_ns
  if decision_1mv_fall_ns gt decision_1mv_ns
    let decision_1mv_ns = decision_1mv_fall_ns
  end
  let decision_fast_ns = fastest * 1e9
  echo "decision_1mv_rise_ns = $&decision_1mv_rise_ns"
  echo "decision_1mv_fall_ns = $&decision_1mv_fall_ns"
  echo "decision_1mv_ns = $&decision_1mv_ns"
  echo "decision_fast_ns = $&decision_fast_ns"
else
  echo "cmp_block: a 1 mV trial did not start from the opposite output or did not decide"
end
quit
.endc
.tran 2p 204n 0 10p
.save v(clk) v(out) v(rail) v(inn) v(threshold) v(xcmp.innf) i(vrail)
.save v(clk_1mv) v(out_1mv) v(rail_1mv) v(clk_100mv) v(out_100mv)

* DECISION
.meas tran trise trig v(clk) val='vdd/2' rise=1 td=89n targ v(out) val='vdd/2' rise=1 td=89n
.meas tran tfall trig v(clk) val='vdd/2' rise=1 td=199n targ v(out) val='vdd/2' fall=1 td=199n
.meas tran decision_ns param='max(trise,tfall)*1e9'

* SUPPLY CURRENT
.meas tran irail avg i(vrail) from=92n to=128n
.meas tran iavg_ua param='-irail*1e6'

* KICKBACK
.meas tran innf_before find v(xcmp.innf) at=126.45n
.meas tran kick_mv param='(innf_before-(vdd-5m))*1e3'
.meas tran innf_max max v(xcmp.innf) from=110n to=128n
.meas tran innf_min min v(xcmp.innf) from=110n to=128n
.meas tran kick_pp_mv param='(innf_max-innf_min)*1e3'

.end
