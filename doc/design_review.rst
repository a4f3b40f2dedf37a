Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and were
given only the requirements and the plan. They worked concrete cases by hand calculation, with no
simulation. A second reading of the plan and the specification added cases S1 to S4. Each finding
below was taken into the design; the last column says which bench or run covers it, and whether that
run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The shunt mirrors M2, so its current is N·(I4 − I3), linear in current. With K = 12 and
       I1q = 200 uA the shunt gives 4.0 mA at +40 mV at ss_hot, against 6 mA needed.
     - serious
     - Budget the conductance as N·gm4 ≥ 200 mS, at least 8 mA at +40 mV above the pre-step rail.
     - od_block bench, row od_shunt_40mv at every corner (7.76 mA at ss_hot, listed as unmet); step
       bench, rows peak_cut and ring_cut.
   * - R2
     - On the leading 80 mV dip M2 cuts off and M3 pulls node A to about 0.1 V. Recharging it takes
       most of the ring-back's rise, so about 60% of the damping is left.
     - serious
     - A floor on node A about 50 mV below its idle level.
     - step bench prints a_floor_mv. The floor as built is a flipped follower that catches node A
       430 to 570 mV below idle and lifts it early in the ring-back; the 50 mV floor was tried and
       cost gain (design notes). The cut is met at every corner.
   * - R3
     - A replica on the rail rectifies the 120 MHz ring, and a servo fast enough for a 30 ns
       start-up moves the shunt's turn-on by tens of mV during the tail.
     - serious
     - The servo runs well under 1 MHz; start-up comes from pre-charging VBN.
     - step bench prints vbn_swing_mv; wake bench; bias_startup is not built yet.
   * - R4
     - An open-loop replica turns its offset to the main stage into idle current, 0.32 mA per sigma.
     - serious
     - A slow servo compares the main node A with a reference diode carrying I1q/N.
     - Rows iq_mc and peak_cut_mc over 20 fixed-seed samples; od_block prints i1q_ua. iq_mc is not
       met, because the undershoot damper's idle has no servo yet.
   * - R5
     - IBSTEP hung on EN alone leaves the EN-low window with no step, or draws 10 uA of leakage.
     - serious
     - IBSTEP flows only while TEST is high; the leakage bench holds EN and TEST low.
     - leakage bench; testmode prints the step amplitude in both windows.
   * - R6
     - With VDDIO at 0 and VDD up, the source device's drain-to-well junction and channel conduct
       tens of mA; the reverse order leaves its gate undefined.
     - serious
     - A well switched to the higher rail, and the gate pulled to that well unless VDDIO is present
       and EN is high.
     - In the dr_ud schematic, for the g5v0d10v5 source device, diode and pull-up; the core pfet_01v8
       sense, replica and switches keep their bodies on VDD, because none of them reaches VDDIO.
       The sequencing bench holds each rail absent with the other at its maximum, with rows of the
       project's own on each figure. At tt the VDD current with VDDIO absent and EN low is 3.98 uA,
       every other current with a rail absent is at most 0.03 uA, and the enabled current returns
       to 0.66 mA once VDDIO comes up. At ff_hot the VDD-absent currents reach 5.6 to 18.6 uA. Once
       VDD comes up under a high EN the macro draws 38 mA from VDD. The unmet rows are listed.
   * - R7
     - An nfet sense between node A' and VDD leaves the UD dead at ss, 0 C, VDD 1.98 V, VDDIO 3.0 V,
       and a 0.9 mm source device has its pole near 45 MHz.
     - serious
     - The sense stage is the OD's, in the core domain, folded through an nfet_g5v0d10v5 cascode
       into the VDDIO diode; the source device shrinks to about 145 um.
     - ud_block bench at every corner (row ud_source_40mv, at least 2 mA, listed as unmet at 1.09
       to 1.79 mA); the crossing run is not recorded yet; neg_cut (stretch).
   * - R8
     - A pre-charge that shorts the VBP filter freezes the instantaneous rail onto VBP, turning M1 on
       to several mA or leaving the OD deaf to the first ring-back.
     - serious
     - Pre-charge through a fraction of the filter's resistance, never a short; READY; START waits
       for READY.
     - wake bench at 40 ns (row wake_cut); the wake sweep, the step 0 to 30 ns after EN at tt and
       ss_cold in one run of four enabled copies and one disabled copy, holds the project's row
       wake_sweep_better, and the wake bench's own run at 40 ns the
       row wake_sweep_better_40 (the enabled rail no worse than disabled on either peak).
   * - R9
     - Sampling every 2 ns makes the undamped count 2 at some step phases, and a VTH referred to the
       pre-step rail makes it 2 at every phase.
     - serious
     - Two StrongARM comparators on opposite clock phases sample every 1 ns; VTH is set from the
       rail settled with the step on; offset sigma at most 1 mV.
     - testmode bench at every corner: count_off is 3 at tt, ss_hot and ff_hot and 2 at ss_cold
       (own row count_off_min, pending), where the third disabled ring-back clears VTH by only
       3.7 mV (margin_off_mv, CI run of 406a6d9, extracted dr_od and dr_bias); cmp_offset holds the offset
       sigma (own row cmp_offset_sigma). `make -j4 phase` delays the step by 0 to 1.75 ns in
       eight phases at tt: count_on 0 and count_off 3 at every phase, with the third disabled
       ring-back 4.9 to 5.5 mV above VTH (extracted dr_od and dr_bias, tree of 25252d3).
   * - R10
     - The VBP filter holds the damper's zero at the pre-step rail, 13.2 mV above the settled rail,
       so a 150 mS shunt cuts the ring-back by 31%, not 40%.
     - moderate
     - Budgets are computed with the pre-step zero.
     - The model's zero is a slow state of the rail, as the VBP filter holds it; model bench,
       row model_peak at every corner.
   * - R11
     - Node A's idle pole, gm2/C_A, can sit near 100 MHz at ss_hot, leaving about 44 degrees of
       loop margin.
     - moderate
     - Budget gm4·I1q ≥ G·2π·150 MHz·nUT·C_A, with C_A from the drawn M1 and M4.
     - stab bench, row od_loop_pm at every corner, idle and peak-current points (see P6).
   * - R12
     - I(VDD) + I(VDDIO) cancels the UD's current from VDDIO into VDD.
     - moderate
     - Rows sum absolute values; each rail is printed apart.
     - quiescent and leakage benches.
   * - R13
     - The sequencer was timed only at ss_100C_1v60, but ss_n40C_1v60 is slower.
     - moderate
     - Setup is timed at ss_n40C_1v60 too.
     - flow bench (flow/run.sh): the cold Liberty is the worse, -0.79 ns against -0.69 ns at
       ss_100C_1v60 (CI run of fea563e, row seq_setup, pending).
   * - S1
     - No bench holds the extracted peak cut. A schematic at 33% can fall to 28% once wiring loads
       node A, and every row still passes.
     - serious
     - The analog configuration of the drawn dr_od and dr_bias runs the full step bench on the
       extracted blocks at all four corners as a binding row.
     - dr_od and dr_bias are drawn and extracted, and every row of signoff/dipless_rail.toml
       simulates their extracted netlists, so the locked peak_cut row is held on the extracted core
       at all four corners.
   * - S2
     - The comparator outputs race the sequencer's clock. CMP0 changes just after the rising edge
       that the sequencer samples on, so one crossing can count twice.
     - serious
     - Each comparator output is captured on the clock edge opposite to its deciding edge (CMP0 on
       the falling edge, CMP1 on the rising edge), which leaves half a period less the decision time
       for setup and a whole period for hold.
     - rtl/dr_seq.sv; testmode bench (its logic has no delays, so it does not show the margin);
       the flow's input delays are dr_cmp's decision times (0.41 to 0.77 ns at 5 mV overdrive,
       cmp_block bench), and with them the captures miss setup by 0.29 to 0.47 ns at the slow
       Liberty corners (flow bench, CI run of fea563e, see Q4).
   * - S3
     - The tester sees only the board side of the 0.66 ohm, 12.4 mV above the die rail with the
       step on, so VTH lands 37 mV above the settled rail and a good die counts a drop of 1.
     - serious
     - A SENSE pin brings the die rail out through a 10 kohm kit resistor; the testmode bench sets
       VTH from SENSE.
     - testmode bench prints sense_settled_v and vth_v.
   * - S4
     - A tenth-of-R pre-charge pulse of 20 ns leaves 57 mV on VBP at 40 ns, and the servo's filter
       starts at 0 V, so the wake case has almost no cut.
     - serious
     - A staged pre-charge of VBP through 500 ohm then 5 kohm from a 40x replica, VBN from M4 and M3
       copies through a low-Vt transmission gate, the servo's node-A filter held at the reference,
       and the servo widened during the pulse.
     - wake bench: 34.1% cut at ss_cold (row wake_cut), and the project's row wake_disturb holds the
       enable's rail disturbance to 5 mV at every corner (2.0 to 3.1 mV). Node A still takes 50 to
       120 ns to settle, so bias_startup (not built yet) is expected to miss.

Review of the first circuit
---------------------------

The first circuit was read at its netlists and its step and test-mode waves at tt and ss_cold. The
findings below are the repairs that followed, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_cold node A falls to 0.11 V in the leading dip and reaches its idle level only as the
       rail crosses the pre-step level, so the first ring-back is 49.7 mV against 75.4 mV (34.2%).
     - serious
     - The floor's XMFS could source only 230 uA there. It is now 16 fingers at L = 0.25 with
       XMFC at w = 1.0, and the 3 pF VBP hold of C7 helps too.
     - step bench at every corner: 43.3% at ss_cold on the schematic, and 33.0 to 74.6% with dr_od
       and dr_bias extracted (row peak_cut, met; ff_hot is now the worst corner).
   * - C2
     - Test mode at ss_cold counts 2 with EN low: the window starts 70 ns after the last rail event,
       the step is 4% low and the comparator's offset sigma is 1.72 mV.
     - serious
     - 110 ns of quiet rail before each START, the step's full scale held within 2%, the comparator's
       offset brought under 1 mV, and margins printed.
     - testmode bench at every corner (ring_count and the project's count rows); step_block,
       cmp_block and cmp_offset rows.
   * - C3
     - The undershoot damper's idle is open loop, so iq_mc reads 2.67 mA at one sample.
     - serious
     - An idle servo with a fast phase in the enable pulse and a slow one after it, and a planted fault
       that swaps its inputs.
     - iq_mc over 20 samples; ud_block's idle row and its fault; wake sweep prints the idle.
   * - C4
     - Node A is far from its settled value long after EN.
     - serious
     - Not mended. With M2 near 0.7 uA, node A moves about 470 mV for each mV of VBP, so no
       pre-charge lands it within 10 mV; three attempts are in the design notes.
     - startup bench at every corner (bias_startup, pending), with a settled copy as the reference.
   * - C5
     - od_block probed M1 through its device name, which an extracted netlist renumbers.
     - moderate
     - Benches probe ports, series sources and nets; od_block reads M1's idle through a bench copy.
     - od_block on the extracted dr_od (od_shunt_40mv, dr_od configuration).
   * - C6
     - The undershoot damper gives 1.1 to 1.7 mA at -40 mV off tt, and neg_cut is 3 to 7%.
     - moderate
     - Idle budget spent on gain once the servo holds the idle.
     - ud_block row on the source current at -40 mV at every corner; neg_cut (stretch).
   * - C7
     - od_shunt_40mv is 7.76 mA at ss_hot.
     - moderate
     - The cause was the VBP hold, not the mirror: M4's gate capacitance coupled 13% of a rail step
       onto the 1.5 pF hold. The hold is now 3 pF, with the pre-charge scaled to it.
     - od_block at every corner: 8.54 mA at ss_hot on the schematic, 7.48 mA with the core
       extracted (pending); stab bench prints the shunt current with the bias held (10.3 mA).

Review of the plan after the first circuit
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A DC sweep of the rail shows the damper no gain, because VBP follows the rail and the servos
       put node A back; a model fitted to it predicts the undamped ring-back.
     - serious
     - The model is fitted from one transient block run a corner (a +40 mV level, lane-like rings,
       the 93 mV dip, levels of ±20 to ±100 mV), reading pin currents and port nets only; the model
       bench lists every leaf block and kit cell and runs the transistor step itself.
     - model bench, row model_peak: 1.17 to 2.29% at the four corners (extracted dr_od and dr_bias,
       CI run of fea563e).
   * - P2
     - The shunt current at +40 mV is nearly equal at tt and ss_cold, yet the peaks differ by
       half, so a fixed curve behind one lag cannot fit both.
     - serious
     - Node A, the floor's gate, the zeros and the undershoot damper's gates are states of the
       model.
     - model_peak at tt (1.82%) and ss_cold (1.36%), same run.
   * - P3
     - Planted faults aimed where nothing sees them: the servo swap in a bench that starts enabled,
       a finger moved out of the centroid, which no check models, and a dr_od slip on model_peak,
       which moves model and transistors together.
     - serious
     - The servo fault sits on a two-sided idle row in ud_block, where EN rises; the layout fault
       is a missing contact, which LVS sees; the dr_od slip (M4 at half width) sits on the row of
       the model's fitted shunt current, and the logic fault (counting both edges) on the seq
       bench's count cases.
     - signoff's faults check on dipless_rail.toml and dr_od.toml. The dr_od slip takes the model's
       shunt current to 5.0 to 6.6 mA, but its row already fails at ss_hot (7.76 mA in the CI run
       of fea563e), so the check cannot count it yet (pending).
   * - P4
     - A 2 uA row on either rail with EN high and the other rail absent cannot be met by a sound
       design, because the core blocks run from VDD.
     - serious
     - EN low: 2 uA from either rail. EN high: 2 uA through the absent rail's pin, the powered rail
       within the enabled budget, and the normal current back once the rail returns.
     - sequencing bench rows.
   * - P5
     - A fast UD servo senses the damping current itself, and one that runs while the mirror gate is
       held off winds up.
     - serious
     - Two speeds: fast only in the enable pulse with the source device live, then well under 1 MHz.
     - ud_block; the wake sweep and the wake bench print the UD's idle 200 ns after each step; iq_mc.
   * - P6
     - M2 near 0.7 uA against 150 to 200 fF on node A puts the idle pole near 20 MHz.
     - moderate
     - Measured before any resize. The OD loop crosses at the tank's resonance, where the rail is
       resistive, and keeps 72 to 87 degrees at idle and 60 to 63 degrees at the peak point on the
       schematic, and 55 to 57 degrees at the peak point with the core extracted.
     - stab bench at every corner (od_loop_pm, ud_loop_pm, bias_loop_pm).

Review of the drawn core
------------------------

The tree with dr_od and dr_bias drawn was run as a new user would: a clean clone's CI, step runs
at ss_cold and ff_hot with node A plotted, a power-up run with EN tied to VDD, held-out cases on
the extracted core, and readings of the layout, the sequencer and the repository. D1 to D3, L3,
and the Q and N findings are repaired by the power-on detector, the sequencer that owns its step
and the test-mode program; D4 to D7 and the other L findings belong to the redrawn core, and each
stands with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Both rails ramped from 0 with EN tied to VDD: the macro settles with node A at 1.52 to
       1.61 V and 21 to 29 mA in the shunt, because the wake sequence runs only on an EN edge.
     - serious
     - A power-on detector (dr_por) in the enable path runs the wake once VDD is valid under a
       high EN; the servo was shown to have no second balance, only a slew of 40 us to over
       80 us (design notes, Power-up).
     - powerup bench at every corner and supply order (rows powerup_iq and powerup_node_a). The
       stuck state is gone, but node A is still 22 to 178 mV off 3 us after the ramp at
       ss_cold, ss_hot and ff_hot (pending); seq_nocore_up and seq_noio_up are pending at ss_cold
       for the same cause.
   * - D2
     - Test mode at ss_cold counts only the leading ring, with 3.7 mV of margin, so the drop is 1.
     - serious
     - The sequencer fires the step for 100 ns inside the window, so the release's ring is counted
       too, and VTH is set from SENSE read in the step hold.
     - testmode at every corner (ring_count and the project's count_drop_margin, at least 3); at
       ss_cold 2 enabled against 8 disabled before the detector; `make vth` gives drops of 7
       and 5 with VTH 4 mV low and high at ss_cold (design notes, Test mode).
   * - D3
     - ud_loop_pm prints 180 from the idle point alone.
     - serious
     - The stab bench holds a copy of dr_ud at its idle sense gate and servo output, 40 mV below
       the idle rail, and ud_pm_deg is the worse of the two points.
     - stab at every corner: 53.1 to 60.7 degrees at the peak point (schematic dr_ud, single-bench
       runs of 3683264).
   * - D4
     - Node A falls 420 to 580 mV under its idle in the leading dip and peaks after the first
       ring-back, which is cut 33% at ff_hot.
     - serious
     - Planned: a floor as shallow as node A's gain allows, budgeted with the drawn capacitance.
     - step at every corner prints a_floor_mv (-420 to -580 mV, extracted, CI run of fea563e).
   * - D5
     - wake_cut is 26.9% at ss_cold on the extracted core.
     - moderate
     - Planned with the redrawn bias.
     - wake at ss_cold (row wake_cut, 26.9% in the CI run of fea563e, pending).
   * - D6
     - One macro copy is about 800 kit devices, 382 of them repeated units, so CI costs about
       13,500 s of simulation.
     - moderate
     - Planned: arrays of identical units as one kit instance with m and mult.
     - CI's time on a clean clone (20.0 minutes for fea563e, on a quiet machine).
   * - D7
     - Peak cut under mismatch at ff_hot: 3 of 10 samples under 30%, which the locked mismatch row
       at tt cannot see.
     - serious
     - Planned with D4's floor.
     - Not run in this tree; a 20-sample step run at ff_hot outside CI is planned.
   * - L1
     - M2 is a one-finger island whose stress terms give it 28.5 mV more threshold than an average
       M1 finger, which no extracted run sees.
     - serious
     - Planned: M2 inside a shunt strip, and sa and sb in the netlist.
     - Not built yet.
   * - L2
     - XMREF, XMP4R and XMS1 are drawn unlike what they copy, about 28% on I1q.
     - serious
     - Planned: replicas drawn with their copies' geometry.
     - bias_i1q in dr_bias.toml (141.6 uA at ff_hot in the CI run of fea563e, pending).
   * - L3
     - In the stuck state of D1 each shunt drain contact's via1 carries 0.62 mA against 0.29 mA.
     - serious
     - Planned: two vias a contact and upper-metal rails, with the redrawn core. The power-on
       detector removes the DC state.
     - Current-density table in the design notes (Layout): via1 at 1.4 times its DC figure at a
       20 mA peak, 2.2 times at 32 mA.
   * - L4
     - VBN and AF run beside the enable nets unshielded, so each wake edge couples onto them.
     - serious
     - Planned: bias lines routed apart with VSS shields.
     - wake and wake_disturb (pending).
   * - L5
     - Guard rings strapped on one side only, and no n-well ring between the shunt and the sense
       rows.
     - moderate
     - Planned.
     - Not built yet.
   * - Q1
     - START while READY or TEST is low launches nothing and leaves DONE and COUNT from the last
       window.
     - serious
     - A rising START clears DONE and COUNT and waits for TEST and READY; a START that falls first
       withdraws the request.
     - seq bench, cases of their own for a START refused for TEST and for READY and a withdrawn
       START (row seq_bench).
   * - Q2
     - The step lasts as long as START, so a short START returns a count of a rail that never rang.
     - serious
     - The sequencer owns the step: 50 cycles from the first counted sample.
     - seq bench: a one-cycle START and START widths of 1 to 40 ns give the same count.
   * - Q3
     - A reset with START held re-fires the step; TEST or EN falling mid-window still returns DONE.
     - serious
     - START's synchroniser and edge register read as high after reset; a window whose TEST or
       READY falls ends with STEP low and no DONE.
     - seq bench: reset with START high and low, TEST and READY falling mid-window.
   * - Q4
     - At ss_hot the falling decision and the capture flop's setup exceed the half period.
     - serious
     - Each comparator output is captured a whole period after its deciding edge, which its SR
       latch allows; the flow times it with the 1 mV decisions of cmp_block (0.32 to 0.84 ns).
     - cmp_block prints decision_1mv_ns on both edges; flow bench (rows seq_setup and seq_hold);
       testmode's bridges carry the capture setup of 0.36 ns.
   * - N1
     - `make step` did not build the layouts that it simulates.
     - moderate
     - `make step` depends on `make layout`, draws its run under build/step and prints where
       its figures and picture are.
     - Makefile.
   * - N2
     - The README gave no set-up.
     - moderate
     - The README's set-up section lists the tools, the kit and the packages.
     - README.
   * - N3
     - This table gave figures that the README contradicted.
     - moderate
     - Each figure here names its run; superseded figures are updated.
     - Reading.
   * - N4
     - Device comments record design history, and some figures appear twice and disagree.
     - moderate
     - Device comments of the new and changed blocks give the reason for a size; history is in
       the design notes.
     - Reading of cells/dr_por.spice and the changed benches; the comments of the older blocks are
       the redrawn core's work.

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P7
     - A power-on trip above about 1.51 V fires on a lane's dip; one that waits for 1.62 V never
       trips at the slow corners.
     - serious
     - Trip 1.19 to 1.40 V (1.43 V worst of 20 mismatch samples at ss_cold), 69 to 96 mV of
       hysteresis, a 20 ns dip held, the wake 288 to 585 ns after the trip; READY falls only
       with ENQ.
     - por_block at every corner; step and wake at ss_cold print READY through the step (rows
       ready_through_step and ready_through_wake).
   * - P8
     - With the sequencer owning the step, a 20 pF tester channel on SENSE has no time to settle.
     - serious
     - STEP held after DONE while START stays high; the bench loads SENSE with 20 pF and reads it
       1 us into the hold.
     - testmode at every corner (sense_error_mv 0.17 mV at ss_cold before the detector).
   * - P9
     - A power-up row of 0.4 to 1.0 mA passes a shunt that never woke.
     - serious
     - Node A within 20 mV of a settled copy, each rail printed.
     - powerup bench (row powerup_node_a, pending at three corners).
   * - P10
     - Any count of a decaying ring has one peak near VTH, so each count is uncertain by one.
     - serious
     - A drop of at least 3 at every corner (count_drop_margin), and VTH moved 4 mV either way at
       ss_cold in `make vth`.
     - testmode; `make vth` (drops of 7 and 5 at ss_cold).
   * - P11
     - A floor within 150 mV of node A's idle needs 4 to 22 times M2's current.
     - serious
     - Planned: the floor's depth from the subthreshold slope.
     - Not built yet.
   * - P12
     - An edge register left at 0 by reset sees a rising START on the first clock.
     - moderate
     - The edge register reads as high after reset too.
     - seq bench, reset with START high and with START low.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A 2 to 16 ns EN low left 26 to 28 mA flowing 20 us later: the wake's timing nodes charged
       only while EN was low.
     - serious
     - EN falling pulses those nodes high; weak VBN pull-down.
     - enable_pulse, every corner.
   * - N5
     - The datasheet gave leakage, test-mode, sequencer and loop-margin figures of the circuit before
       the power-on detector and the new sequencer.
     - moderate
     - Each row gives its current figure and names the run.
     - Reading.
