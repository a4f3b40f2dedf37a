dipless-rail test mode: ring count with the damper enabled and disabled
.include benches/bench_rail.inc
.include cells/dipless_rail.spice

* SUPPLIES AND PACKAGES
Vboard board 0 {vdd}
Vio io 0 {vddio}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p

* TESTER PROGRAM
* Reset to 10 ns. Window 1 holds START from 20 to 101 ns so the tester can sample the die rail
* settled with the step on, and holds VTH 25 mV above it from 100 ns. Window 2 runs with EN high
* and window 3 with EN low, and COUNT is read once DONE has risen. Each START comes at least
* 110 ns (five decay times of the tank) after the last step release or EN change, because an
* earlier one counts on the ring that the last event left.
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rst_source rst_n 1k
Vtest test_source 0 {vdd}
Rtest test_source test 1k
Ven en_source 0 pwl(0 {vdd} 440n {vdd} 440.1n 0)
Ren en_source en 1k
Vstart start_source 0 pwl(0 0 20n 0 20.1n {vdd} 101n {vdd} 101.1n 0 220n 0 220.1n {vdd}
+ 440n {vdd} 440.1n 0 560n 0 560.1n {vdd} 782n {vdd})
Rstart start_source start 1k
Vcode code_source 0 {vdd}
Rcode3 code_source code3 1k
Rcode2 code_source code2 1k
Rcode1 code_source code1 1k
Rcode0 code_source code0 1k
Vibias_supply ibias_supply 0 {vdd}
Iibias ibias_supply ibias 10u

* SAMPLE AND HOLD ON THE SENSE PIN
Bthreshold vth_track 0 v=v(sense)+0.025
Vhold hold_control 0 pwl(0 1 100n 1 100.1n 0)
Shold vth_track vth_held hold_control 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
Chold vth_held 0 10p
Bvth vth_drive 0 v=v(vth_held)
Rvth vth_drive vth 1k

* MACRO
xmacro rail vddio 0 en test ibias clk vth step3 step2 step1 step0 ready cmp0 cmp1 sense dipless_rail
xready ready 0 0 rail rail ready_buffered sky130_fd_sc_hd__buf_2
xload0 cmp0 0 0 rail rail cmp0_buffered sky130_fd_sc_hd__buf_2
xload1 cmp1 0 0 rail rail cmp1_buffered sky130_fd_sc_hd__buf_2

* SEQUENCER
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
* The launch-phase sweep outside CI delays the sequencer's outputs, and so the step, against CLK.
.param launch_phase=0
.param output_delay={launch_phase}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dr_seq_cosim.vvp"] delay={20p + output_delay}
Ain [clk rst_n test start ready_buffered code3 code2 code1 code0 cmp0_buffered cmp1_buffered]
+ [dclk drst_n dtest dstart dready dcode3 dcode2 dcode1 dcode0 dcmp0 dcmp1] to_logic
Aseq [dclk drst_n dtest dstart dready dcode3 dcode2 dcode1 dcode0 dcmp0 dcmp1]
+ [dstep3 dstep2 dstep1 dstep0 dcount3 dcount2 dcount1 dcount0 ddone] sequencer
Aout [dstep3 dstep2 dstep1 dstep0 dcount3 dcount2 dcount1 dcount0 ddone]
+ [step3_out step2_out step1_out step0_out count3 count2 count1 count0 done] to_pin
Rstep3 step3_out step3 500
Rstep2 step2_out step2 500
Rstep1 step1_out step1 500
Rstep0 step0_out step0 500

.options klu
.tran 20p 782n 0 100p
.control
save v(rail) v(sense) v(vth) v(step3) i(Vboard) v(count3) v(count2) v(count1) v(count0) v(done)
run

* COUNTS
let count = (v(count3) gt 0.9) * 8 + (v(count2) gt 0.9) * 4 + (v(count1) gt 0.9) * 2 + (v(count0) gt 0.9)
meas tran count_on find count at=438n
meas tran count_off find count at=780n
meas tran done_on find v(done) at=438n
meas tran done_off find v(done) at=780n
* A count is read only from a window whose DONE has risen; otherwise no figure is printed.
echo "done_on_v = $&done_on"
echo "done_off_v = $&done_off"
if done_on gt 0.9
  echo "count_on = $&count_on"
end
if done_off gt 0.9
  echo "count_off = $&count_off"
end
if (done_on gt 0.9) and (done_off gt 0.9)
  let count_drop = count_off - count_on
  echo "count_drop = $&count_drop"
end

* THRESHOLD
meas tran vth_v find v(vth) at=300n
meas tran sense_settled_v avg v(sense) from=80n to=100n
echo "vth_v = $&vth_v"
echo "sense_settled_v = $&sense_settled_v"

* STEP AMPLITUDE IN EACH WINDOW
meas tran board_idle_on avg i(Vboard) from=200n to=220n
meas tran board_step_on avg i(Vboard) from=410n to=438n
meas tran board_idle_off avg i(Vboard) from=540n to=560n
meas tran board_step_off avg i(Vboard) from=750n to=780n
let step_on_ma = (board_idle_on - board_step_on) * 1000
let step_off_ma = (board_idle_off - board_step_off) * 1000
echo "step_on_ma = $&step_on_ma"
echo "step_off_ma = $&step_off_ma"

* QUIET RAIL BEFORE EACH COUNT WINDOW
meas tran quiet_on_pp pp v(rail) from=200n to=220n
meas tran quiet_off_pp pp v(rail) from=540n to=560n
let quiet_on_mv = quiet_on_pp * 1000
let quiet_off_mv = quiet_off_pp * 1000
echo "quiet_on_mv = $&quiet_on_mv"
echo "quiet_off_mv = $&quiet_off_mv"

* RING-BACK MARGINS AGAINST VTH
* Each window's ring-backs are found from the first dip after STEP3 rises: ring-back k peaks
* between k - 1 and k tank periods (8.31 ns) after that dip. The disabled third ring-back must
* clear VTH and the enabled second one must stay under it, each by a comparator offset and the
* loss of 1 ns sampling.
meas tran step_on_at when v(step3)=0.8 rise=2
meas tran step_off_at when v(step3)=0.8 rise=3
let dip_on_end = step_on_at + 10n
let dip_off_end = step_off_at + 10n
meas tran dip_on_at min_at v(rail) from=$&step_on_at to=$&dip_on_end
meas tran dip_off_at min_at v(rail) from=$&step_off_at to=$&dip_off_end
let period = 8.31n
let on_second_from = dip_on_at + period
let on_second_to = dip_on_at + 2 * period
let off_third_from = dip_off_at + 2 * period
let off_third_to = dip_off_at + 3 * period
meas tran peak_on_second max v(rail) from=$&on_second_from to=$&on_second_to
meas tran peak_off_third max v(rail) from=$&off_third_from to=$&off_third_to
let margin_on_mv = (vth_v - peak_on_second) * 1000
let margin_off_mv = (peak_off_third - vth_v) * 1000
echo "margin_on_mv = $&margin_on_mv"
echo "margin_off_mv = $&margin_off_mv"
.endc
.end
