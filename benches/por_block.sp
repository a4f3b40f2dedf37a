dr_por block bench: trips, wake delay, dips, EN path and idle current
.include benches/bench_rail.inc
.param dipv=1.0

* SLOW RAMP
* 0 to vdd in 100 us, then down to 0.9 V at the same slope, for the trips and the long power-up.
Vslowsrc slowsrc 0 pwl(0 0 100u {vdd} 105u {vdd} {105u+100u*(vdd-0.9)/vdd} 0.9)
Vslowmeas slowsrc slow 0
Rslowen slowsrc slowen 1k
Xslow slow 0 slowen slowq dr_por
Xslowload1 slowq 0 0 slow slow slowload1 sky130_fd_sc_hd__inv_4
Xslowload2 slowq 0 0 slow slow slowload2 sky130_fd_sc_hd__inv_1
Cslowwire slowq 0 20f

* FAST RAMP AND BROWN-OUT
* 0 to vdd in 1 us with EN tied high, then 1.0 V for 1 us from 10 us.
Vfastsrc fastsrc 0 pwl(0 0 1u {vdd} 10u {vdd} 10.1u 1.0 11.1u 1.0 11.2u {vdd})
Vfastmeas fastsrc fast 0
Rfasten fastsrc fasten 1k
Xfast fast 0 fasten fastq dr_por
Xfastload1 fastq 0 0 fast fast fastload1 sky130_fd_sc_hd__inv_4
Xfastload2 fastq 0 0 fast fast fastload2 sky130_fd_sc_hd__inv_1
Cfastwire fastq 0 20f

* ENABLE LOW
Vquietsrc quietsrc 0 pwl(0 0 1u {vdd})
Vquietmeas quietsrc quiet 0
Rquieten 0 quieten 1k
Xquiet quiet 0 quieten quietq dr_por
Xquietload1 quietq 0 0 quiet quiet quietload1 sky130_fd_sc_hd__inv_4
Xquietload2 quietq 0 0 quiet quiet quietload2 sky130_fd_sc_hd__inv_1
Cquietwire quietq 0 20f

* POWER CYCLE
* Up at 0, down to 0 V in 100 ns at 10 us, and up again in 1 us after 10 us at 0 V, so the second
* ramp starts with the delay capacitor, the latches and the mirror gates holding what the collapse
* left on them.
Vcyclesrc cyclesrc 0 pwl(0 0 1u {vdd} 10u {vdd} 10.1u 0 20.1u 0 21.1u {vdd})
Rcycleen cyclesrc cycleen 1k
Xcycle cyclesrc 0 cycleen cycleq dr_por
Xcycleload1 cycleq 0 0 cyclesrc cyclesrc cycleload1 sky130_fd_sc_hd__inv_4
Xcycleload2 cycleq 0 0 cyclesrc cyclesrc cycleload2 sky130_fd_sc_hd__inv_1
Ccyclewire cycleq 0 20f

* SLOW POWER CYCLE
* As above, but the second ramp takes 100 us.
Vrecyclesrc recyclesrc 0 pwl(0 0 1u {vdd} 10u {vdd} 10.1u 0 20.1u 0 120.1u {vdd})
Rrecycleen recyclesrc recycleen 1k
Xrecycle recyclesrc 0 recycleen recycleq dr_por
Xrecycleload1 recycleq 0 0 recyclesrc recyclesrc recycleload1 sky130_fd_sc_hd__inv_4
Xrecycleload2 recycleq 0 0 recyclesrc recyclesrc recycleload2 sky130_fd_sc_hd__inv_1
Crecyclewire recycleq 0 20f

* SHORT DIP
* A 20 ns dip to dipv, set to 0.2 V under the falling trip before the second run.
Vdipsrc dipsrc 0 pwl(0 0 1u {vdd} 2.5u {vdd} 2.501u {dipv} 2.521u {dipv} 2.522u {vdd})
Rdipen dipsrc dipen 1k
Xdip dipsrc 0 dipen dipq dr_por
Xdipload1 dipq 0 0 dipsrc dipsrc dipload1 sky130_fd_sc_hd__inv_4
Xdipload2 dipq 0 0 dipsrc dipsrc dipload2 sky130_fd_sc_hd__inv_1
Cdipwire dipq 0 20f

* LANE STEP
* A 20 mA load step on the bench rail at 1.62 V, at 2.5 us.
Vboard board 0 pwl(0 0 1u 1.62)
Xrail board lanerail 0 bench_rail
Ilane lanerail 0 pwl(0 0 2.5u 0 2.501u 20m)
Rlaneen lanerail laneen 1k
Xlane lanerail 0 laneen laneq dr_por
Xlaneload1 laneq 0 0 lanerail lanerail laneload1 sky130_fd_sc_hd__inv_4
Xlaneload2 laneq 0 0 lanerail lanerail laneload2 sky130_fd_sc_hd__inv_1
Clanewire laneq 0 20f

* ENABLE EDGES
Vensupply ensupply 0 pwl(0 0 1u {vdd})
Venpin ensrc 0 pwl(0 0 2.2u 0 2.20005u {vdd} 2.6u {vdd} 2.60005u 0)
Renpin ensrc enpin 1k
Xen ensupply 0 enpin enq dr_por
Xenload1 enq 0 0 ensupply ensupply enload1 sky130_fd_sc_hd__inv_4
Xenload2 enq 0 0 ensupply ensupply enload2 sky130_fd_sc_hd__inv_1
Cenwire enq 0 20f

.control
set num_threads=1
save slow fast slowq fastq quietq cyclesrc cycleq recyclesrc recycleq xrecycle.pok dipsrc dipq lanerail laneq enpin enq ensupply i(vslowmeas) i(vfastmeas) i(vquietmeas) xslow.valid xslow.pok xfast.pok xcycle.pok xdip.pok

* POWER-UP, TRIPS, BROWN-OUT AND IDLE CURRENT
tran 1n 160u 0 20n uic
meas tran trip_rise_v find v(slow) when v(xslow.valid)='v(slow)/2' rise=1 td=40u
meas tran trip_fall_v find v(slow) when v(xslow.valid)='v(slow)/2' fall=1 td=105u
meas tran slowcross when v(slow)=trip_rise_v rise=1
meas tran fastcross when v(fast)=trip_rise_v rise=1
meas tran cyclecross when v(cyclesrc)=trip_rise_v rise=1 td=20u
meas tran slowlogic when v(slow)=0.8 rise=1
meas tran fastlogic when v(fast)=0.8 rise=1
meas tran cyclelogic when v(cyclesrc)=0.8 rise=1 td=20u
meas tran recyclecross when v(recyclesrc)=trip_rise_v rise=1 td=20u
meas tran recyclelogic when v(recyclesrc)=0.8 rise=1 td=20u
let fastfrom = fastcross
meas tran fastpok when v(xfast.pok)='v(fast)/2' rise=1 td=$&fastfrom
meas tran pok_slow_max max v(xslow.pok) from=slowlogic to=slowcross
meas tran pok_fast_max max v(xfast.pok) from=fastlogic to=fastcross
meas tran pok_cycle_max max v(xcycle.pok) from=cyclelogic to=cyclecross
meas tran pok_recycle_max max v(xrecycle.pok) from=recyclelogic to=recyclecross
meas tran enq_slow_max max v(slowq) from=0 to=slowcross
meas tran enq_fast_max max v(fastq) from=0 to=fastcross
meas tran enq_cycle_max max v(cycleq) from=20.1u to=cyclecross
meas tran enq_recycle_max max v(recycleq) from=20.1u to=recyclecross
meas tran brownout_pok_max_v max v(xfast.pok) from=10.9u to=11.1u
meas tran bocleared when v(xfast.pok)=0.5 fall=1 td=10u
meas tran backcross when v(fast)=trip_rise_v rise=1 td=11u
let backfrom = backcross
meas tran backpok when v(xfast.pok)='v(fast)/2' rise=1 td=$&backfrom
meas tran ihigh avg i(vfastmeas) from=7u to=9.5u
meas tran ilow avg i(vquietmeas) from=7u to=9.5u
let hysteresis_mv = 1000*(trip_rise_v - trip_fall_v)
let wake_delay_ns = 1e9*(fastpok - fastcross)
let brownout_wake_ns = 1e9*(backpok - backcross)
let brownout_clear_ns = 1e9*(bocleared - 10.1u)
let pok_ramp_max_v = max(max(pok_slow_max, pok_fast_max), max(pok_cycle_max, pok_recycle_max))
let enq_ramp_max_v = max(max(enq_slow_max, enq_fast_max), max(enq_cycle_max, enq_recycle_max))
let iq_ua = 1e6*max(abs(ihigh), abs(ilow))
let dipval = trip_fall_v - 0.2
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "wake_delay_ns = $&wake_delay_ns"
echo "iq_ua = $&iq_ua"
echo "pok_ramp_max_v = $&pok_ramp_max_v"
echo "enq_ramp_max_v = $&enq_ramp_max_v"
echo "brownout_pok_max_v = $&brownout_pok_max_v"
echo "brownout_clear_ns = $&brownout_clear_ns"
echo "brownout_wake_ns = $&brownout_wake_ns"

* SHORT DIP, LANE STEP AND ENABLE EDGES
alterparam dipv = $&dipval
reset
tran 10p 3u 0 1n uic
meas tran dip_pok_min_v min v(xdip.pok) from=2.49u to=2.7u
meas tran dip_pok_end_v find v(xdip.pok) at=3u
meas tran lane_dip_enq_min_v min v(laneq) from=2.49u to=2.8u
meas tran lane_rail_min_v min v(lanerail) from=2.49u to=2.8u
meas tran enrise when v(enpin)='v(ensupply)/2' rise=1 td=2.1u
meas tran enqrise when v(enq)='v(ensupply)/2' rise=1 td=2.1u
meas tran enfall when v(enpin)='v(ensupply)/2' fall=1 td=2.1u
meas tran enqfall when v(enq)='v(ensupply)/2' fall=1 td=2.1u
let en_delay_ns = 1e9*max(enqrise - enrise, enqfall - enfall)

echo "dip_pok_min_v = $&dip_pok_min_v"
echo "lane_dip_enq_min_v = $&lane_dip_enq_min_v"
echo "en_delay_ns = $&en_delay_ns"

* POK and ENQ run from the dipped rail, so each is read against the rail at its lowest.
meas tran dip_rail_min_v min v(dipsrc) from=2.49u to=2.7u
let dip_pok_pct = 100 * dip_pok_min_v / dip_rail_min_v
let lane_enq_pct = 100 * lane_dip_enq_min_v / lane_rail_min_v
echo "dip_pok_pct = $&dip_pok_pct"
echo "lane_enq_pct = $&lane_enq_pct"
.endc
.end
