dipless-rail test mode: ring count with the damper enabled and disabled
.include benches/bench_rail.inc
.include cells/dipless_rail.spice

* SUPPLIES AND PACKAGES
Vboard board 0 {vdd}
Vio io 0 {vddio}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p

* TESTER PROGRAM
* Reset to 10 ns. START rises at 20 ns with EN high and stays high, so after the first window the
* sequencer holds STEP = CODE. SENSE is loaded as a tester channel loads it (20 pF behind the
* on-die 10 kohm) and is read 1 us after the hold begins, five time constants, to set VTH 25 mV
* above the rail settled with the step on. START then falls, which drops the step. The second
* window runs with EN high and the third with EN low, each launched by a 20 ns START pulse at least
* 110 ns (five decay times of the tank) after the last step release or EN change, and COUNT is read
* once DONE has risen.
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rst_source rst_n 1k
Vtest test_source 0 {vdd}
Rtest test_source test 1k
Ven en_source 0 pwl(0 {vdd} 1640n {vdd} 1640.1n 0)
Ren en_source en 1k
Vstart start_source 0 pwl(0 0 20n 0 20.1n {vdd} 1270n {vdd} 1270.1n 0 1400n 0 1400.1n {vdd}
+ 1420n {vdd} 1420.1n 0 1760n 0 1760.1n {vdd} 1780n {vdd} 1780.1n 0)
Rstart start_source start 1k
Vcode code_source 0 {vdd}
Rcode3 code_source code3 1k
Rcode2 code_source code2 1k
Rcode1 code_source code1 1k
Rcode0 code_source code0 1k
Vibias_supply ibias_supply 0 {vdd}
Iibias ibias_supply ibias 10u

* TESTER CHANNEL ON SENSE, AND THE THRESHOLD
* The tester samples SENSE at 1260 ns and holds VTH at that value plus 25 mV. The VTH sweep outside
* CI moves it by vth_offset.
.param vth_offset=0
Csense sense 0 20p
Bthreshold vth_track 0 v=v(sense)+0.025+{vth_offset}
Vhold hold_control 0 pwl(0 1 1260n 1 1260.1n 0)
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
* The comparator outputs reach the sequencer through a bridge delayed by the capture flops' setup
* time at the slow corner (0.36 ns for falling data at ss_n40C_1v60), so a decision that comes
* later than that before its capture edge is captured an edge late, as the flops would take it.
.param capture_setup=0.36n
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_capture adc_bridge(in_low=0.9 in_high=0.9 rise_delay={capture_setup} fall_delay={capture_setup})
.model to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
* The launch-phase sweep outside CI delays the sequencer's outputs, and so the step, against CLK.
.param launch_phase=0
.param output_delay={launch_phase}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dr_seq_cosim.vvp"] delay={20p + output_delay}
Ain [clk rst_n test start ready_buffered code3 code2 code1 code0]
+ [dclk drst_n dtest dstart dready dcode3 dcode2 dcode1 dcode0] to_logic
Acapture [cmp0_buffered cmp1_buffered] [dcmp0 dcmp1] to_capture
Aseq [dclk drst_n dtest dstart dready dcode3 dcode2 dcode1 dcode0 dcmp0 dcmp1]
+ [dstep3 dstep2 dstep1 dstep0 dcount3 dcount2 dcount1 dcount0 ddone] sequencer
Aout [dstep3 dstep2 dstep1 dstep0 dcount3 dcount2 dcount1 dcount0 ddone]
+ [step3_out step2_out step1_out step0_out count3 count2 count1 count0 done] to_pin
Rstep3 step3_out step3 500
Rstep2 step2_out step2 500
Rstep1 step1_out step1 500
Rstep0 step0_out step0 500

* The detector's Schmitt triggers and its nA nodes keep this deck's operating point from
* converging (gmin and source stepping fail at ss_cold), so it is started in the state that a
* settled supply leaves.
.nodeset v(xmacro.xpor.pok)={vdd} v(xmacro.xpor.valid)={vdd} v(xmacro.xpor.ramp)={vdd}
+ v(xmacro.xpor.kick)=0 v(xmacro.xpor.waiting)=0 v(xmacro.xpor.invalid)=0 v(xmacro.enq)={vdd}
.options klu
.tran 20p 2000n 0 100p
.control
save v(rail) v(sense) v(vth) v(step3) i(Vboard) v(count3) v(count2) v(count1) v(count0) v(done)
+ v(ready_buffered)
run

* COUNTS
let count = (v(count3) gt 0.9) * 8 + (v(count2) gt 0.9) * 4 + (v(count1) gt 0.9) * 2 + (v(count0) gt 0.9)
meas tran count_on find count at=1635n
meas tran count_off find count at=1995n
meas tran done_on find v(done) at=1635n
meas tran done_off find v(done) at=1995n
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
* sense_error_mv is how far the loaded SENSE sits from the die rail when it is read.
meas tran vth_v find v(vth) at=1320n
meas tran sense_read_v find v(sense) at=1260n
meas tran rail_hold_v avg v(rail) from=1220n to=1260n
let sense_error_mv = (sense_read_v - rail_hold_v) * 1000
echo "vth_v = $&vth_v"
echo "sense_read_v = $&sense_read_v"
echo "sense_error_mv = $&sense_error_mv"

* STEP IN THE HOLD AND IN EACH WINDOW
* The pulse is on from about 13 ns to 113 ns after START in each window.
meas tran board_idle_hold avg i(Vboard) from=1360n to=1400n
meas tran board_step_hold avg i(Vboard) from=1220n to=1260n
meas tran board_step_on avg i(Vboard) from=1460n to=1500n
meas tran board_idle_off avg i(Vboard) from=1720n to=1760n
meas tran board_step_off avg i(Vboard) from=1820n to=1860n
let step_hold_ma = (board_idle_hold - board_step_hold) * 1000
let step_on_ma = (board_idle_hold - board_step_on) * 1000
let step_off_ma = (board_idle_off - board_step_off) * 1000
echo "step_hold_ma = $&step_hold_ma"
echo "step_on_ma = $&step_on_ma"
echo "step_off_ma = $&step_off_ma"

* QUIET RAIL BEFORE EACH COUNT WINDOW
meas tran quiet_on_pp pp v(rail) from=1380n to=1400n
meas tran quiet_off_pp pp v(rail) from=1740n to=1760n
let quiet_on_mv = quiet_on_pp * 1000
let quiet_off_mv = quiet_off_pp * 1000
echo "quiet_on_mv = $&quiet_on_mv"
echo "quiet_off_mv = $&quiet_off_mv"

* READY THROUGH THE COUNT WINDOWS
meas tran ready_window_min min v(ready_buffered) from=1400n to=1635n
echo "ready_window_min_v = $&ready_window_min"
.endc
.end
