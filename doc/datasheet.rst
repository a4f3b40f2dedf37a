dipless-rail datasheet
======================

dipless-rail is an active supply damper for the 1.8 V core rail of a SKY130 transceiver lane. The
package inductance and the on-die decap resonate near 120 MHz, and a waking lane's current step
rings that tank. The macro is an active resistor in parallel with the decap (G. Keskin, X. Li and
L. Pileggi, "Active On-Die Suppression of Power Supply Noise", section "Active damping"). A common-
source stage senses the rail and drives a wide nfet_01v8 shunt held at its edge of conduction, so
the shunt draws little at rest and pulls hard on an overshoot. A mirrored damper feeds charge from
the 3.3 V I/O rail into the core rail on a dip. In test mode an on-die current step rings the rail
and a sequencer counts the ring-backs above a threshold, so every die can show on the tester that
the damper works.

Block diagram
-------------

::

   board 1.8 V ── 7.0 nH ── 0.66 ohm ──┐               board 3.3 V ── package ──┐
                                       │                                        │
        VDD rail (250 pF decap, lane) ─┼───────────────┬─────────── VDDIO ──────┤
                                       │               │                        │
  IBIAS ─►┌─────────┐  VBP VBN ENB ┌────┴─────┐   ┌────┴─────┐ source device    │
  EN ─POR►│ dr_bias ├─────────────►│  dr_od   │   │  dr_ud   │◄─────────────────┘
  TEST ──►│ replica │◄──── ASENSE ─┤ M4 M3 M2 │   │ (folded) │
          │ + servo ├── VFL ──────►│ M1 shunt │   │          │
          │         ├── VBPU VBNU ─────────────────►│          │
          └┬───┬────┘              └──────────┘   └──────────┘
   READY ◄─┘   │ IBSTEP
          ┌────┴────┐
          │ dr_step │◄── STEP[3:0] ───────────┐
          └─────────┘                         │
  VTH ───►┌─────────┐ CMP0 (CLK)         ┌────┴────┐ ◄── CLK, RST_N, TEST, START, CODE[3:0], READY
  rail ──►│ dr_cmp  │ x2 ───────────────►│ dr_seq  │ ──► COUNT[3:0], DONE
  CLK ───►└─────────┘ CMP1 (CLK inverted)└─────────┘
  rail ── 10 kohm ──► SENSE

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Block
     - Function
   * - dr_por
     - Power-on detector in the enable path: ENQ = EN and POK, where POK rises about 300 ns after
       VDD passes a trip of 1.19 to 1.40 V, with 69 to 96 mV of hysteresis and a 20 ns filter.
       The wake therefore runs with EN tied to VDD, and a brown-out runs it again.
   * - dr_od
     - Overshoot damper. M4 (pfet, gate held at VBP) turns a rail rise into current on node A, M3
       sinks most of it, and the diode M2 runs at a few uA, so the gain is K = gm4/gm2. The shunt
       M1 mirrors M2 about 390 to 1 at idle. A flipped-follower floor catches node A in the
       leading dip.
   * - dr_bias
     - VBP from a replica on the rail through a low-pass filter, M1's idle held by a slow servo on
       node A, a staged pre-charge at EN, READY, the floor's bias and the step generator's bias.
   * - dr_ud
     - Undershoot damper. The same sense stage, folded into a g5v0d10v5 mirror on VDDIO that
       sources current into VDD on a dip, with its own idle servo and a well switched to the higher
       rail.
   * - dr_step
     - Four binary-weighted nfet sinks from the rail, 1.25 mA a code, edges near 1 ns.
   * - dr_cmp
     - StrongARM comparator with a static preamplifier. Two instances sample the rail against VTH
       on opposite clock edges, every 1 ns.
   * - dr_seq
     - Test sequencer (SystemVerilog): fires the step for 100 ns and counts rising crossings in a
       200 ns window.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - Pin
     - Dir
     - Function
   * - VDD
     - supply
     - damped core rail, 1.62 to 1.98 V; supply of every core block
   * - VDDIO
     - supply
     - I/O rail, 3.0 to 3.6 V; feeds the undershoot damper
   * - VSS
     - supply
     - ground
   * - EN
     - in
     - damper enable, active high; may be tied to VDD; a low of any length runs the whole wake
       when EN rises again
   * - IBIAS
     - in
     - bias current, 10 uA into the pin
   * - TEST
     - in
     - test mode; enables the step generator's bias and the comparators' preamplifiers
   * - CLK
     - in
     - comparator and sequencer clock, 500 MHz, in test mode only
   * - RST_N
     - in
     - sequencer reset, active low
   * - START
     - in
     - a rising edge requests a count window; held high after DONE, it holds the step on
   * - CODE[3:0]
     - in
     - step size, 1.25 mA a code
   * - VTH
     - in
     - comparator threshold, 25 mV above the rail settled with the step on
   * - COUNT[3:0]
     - out
     - rising crossings of VTH in the last window, saturating at 15
   * - DONE
     - out
     - the window has closed and COUNT is valid
   * - READY
     - out
     - damper woken, or fully off; cleared only by EN or by the power-on detector
   * - SENSE
     - out
     - the die rail through 10 kohm, for the tester to set VTH

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Condition
     - Range
     - Note
   * - VDD
     - 1.62 to 1.98 V
     -
   * - VDDIO
     - 3.0 to 3.6 V
     - either order of power-up, see Known limits
   * - Temperature
     - 0 to 100 C
     -
   * - IBIAS
     - 10 uA
     - from a bias block or the tester
   * - CLK
     - 500 MHz
     - test mode only; held low otherwise
   * - Package and decap
     - 7.0 nH, 0.66 ohm, 250 pF
     - the bench rail that every figure below uses (resonance 120 MHz, Z0 5.3 ohm, Q of 8)

Characteristics
---------------

Every figure below is from one `signoff run` of signoff/dipless_rail.toml, CI's on a clean clone
of fea563e (`.ci/run` with an empty HOME, 20 minutes on 8 cores). In the transistor rows dr_od and
dr_bias are their drawn layouts, extracted with capacitance only, and dr_ud, dr_step and dr_cmp are
schematics with estimated wire loads. A model figure comes from the Python
model fitted at the same corner in the same run. The corners are tt (1.80 V, 3.3 V, 27 C), ss_cold
(ss, 1.62 V, 3.0 V, 0 C, high passives), ss_hot (ss, 1.62 V, 3.0 V, 100 C, high passives) and
ff_hot (ff, 1.98 V, 3.6 V, 100 C, low passives). Reductions are against the same bench with the
macro disabled. The mismatch rows are 20 fixed-seed samples at tt. The sequencer's rows have one
figure: the bench runs the RTL, and the flow times the routed block at ss_100C_1v60, ss_n40C_1v60
and ff_n40C_1v95 itself. The rows of the test mode, the sequencer, the loop margins and the
leakage describe parts that changed after that run (the power-on detector, the sequencer that owns
its step, the three-window tester program and the undershoot loop's peak point), and so do the
enable-pulse, wake and start-up order rows (the EN reset pulse and the wake timing after it); each
of their figures names the later run that made it.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9 9

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
     - Status
   * - Positive rail peak cut, 20 mA wake step, typical (peak_cut_typ)
     - at least 30%
     - 74.6%
     -
     -
     -
     - transistors
     - met
   * - Positive rail peak cut, 20 mA wake step, every corner (peak_cut)
     - at least 30%
     - 74.6%
     - 44.1%
     - 47.3%
     - 33.0%
     - transistors
     - met
   * - Ring time to within 10 mV of final, cut, every corner (ring_cut)
     - at least 35%
     - 84.0%
     - 83.3%
     - 83.5%
     - 75.7%
     - transistors
     - met
   * - Enabled quiescent current, abs(I(VDD)) + abs(I(VDDIO)), typical (iq)
     - at most 1.0 mA
     - 0.758 mA
     -
     -
     -
     - transistors
     - met
   * - Disabled leakage, abs(I(VDD)) + abs(I(VDDIO)), EN and TEST low, fast at 100 C (leakage)
     - at most 2.0 uA
     -
     -
     -
     - 1.59 uA (leakage bench, tree of 176a24c; 1.40 uA before the power-on detector)
     - transistors
     - met
   * - Both rails' current 20 us after EN is low for 2, 8, 16 or 50 ns from the enabled state, worst pulse (enable_pulse_iq)
     - at most 1.0 mA at tt
     - 0.760 mA (enable_pulse bench, tree of 22fe571)
     - 0.665 mA
     - 0.737 mA
     - 0.865 mA
     - transistors
     - met
   * - Positive rail peak cut, step 40 ns after enable, slow at 0 C (wake_cut)
     - at least 27%
     -
     - 26.8% (wake bench, tree of 22fe571)
     -
     -
     - transistors
     - not met
   * - Test-mode ring count, disabled minus enabled, every corner (ring_count)
     - at least 2
     - 7 (CI's run of a36cf7f)
     - 6
     - no value: the deck finds no operating point
     - 6
     - transistors with the sequencer
     - met where printed; open at ss_hot
   * - Model positive peak against transistors, absolute error, every corner (model_peak)
     - at most 10%
     - 1.82%
     - 1.36%
     - 2.29%
     - 1.17%
     - model
     - met
   * - Negative rail peak cut, 20 mA wake step (neg_cut)
     - at least 15%
     - 7.38%
     - 7.71%
     - 5.35%
     - 5.35%
     - transistors
     - stretch, not met
   * - Rail noise added by the damper, rms, estimate from .noise (model_noise)
     - at most 1000 uV
     - 19.1 uV
     - 17.6 uV
     - 16.8 uV
     - 17.5 uV
     - model
     - stretch, met
   * - Positive rail peak cut under mismatch, every sample (peak_cut_mc)
     - at least 30%
     - 70.6% (worst of 20)
     -
     -
     -
     - transistors
     - met
   * - Enabled quiescent current under mismatch, abs(I(VDD)) + abs(I(VDDIO)), every sample (iq_mc)
     - at most 1.0 mA
     - 0.824 mA (worst of 20)
     -
     -
     -
     - transistors
     - met
   * - Overshoot damping loop phase margin, worst of idle and peak-current points (od_loop_pm)
     - at least 45 deg
     - 59.2 deg (CI's run of 18aa107)
     - 59.0 deg
     - 58.5 deg
     - 60.7 deg
     - transistors
     - met
   * - Undershoot damping loop phase margin, worst of idle and peak-current points (ud_loop_pm)
     - at least 45 deg
     - 53.1 deg (CI's run of 18aa107)
     - 54.9 deg
     - 60.7 deg
     - 57.7 deg
     - transistors
     - met
   * - Replica bias servo loop phase margin (bias_loop_pm)
     - at least 45 deg
     - 57.3 deg
     - 64.8 deg
     - 63.5 deg
     - 62.6 deg
     - transistors
     - met
   * - Bias start-up: enable to shunt gate bias within 10 mV of final, supplies ramped from 0 (bias_startup)
     - at most 40 ns
     - 278.5 ns
     - 299.9 ns
     - 299.9 ns
     - 300.0 ns
     - transistors
     - not met
   * - Sequencer self-checking bench failures (seq_bench)
     - at most 0
     - 0 of 31 cases (seq bench, tree of cff829d)
     -
     -
     -
     - RTL, Icarus
     - met
   * - Sequencer outputs unknown after reset, Icarus (seq_reset)
     - at most 0
     - 0
     -
     -
     -
     - RTL, Icarus
     - met
   * - Sequencer worst setup slack, slow (100 C and -40 C) and fast corners, 5% derate (seq_setup)
     - at least 0 ns
     - +0.129 ns at ss_n40C_1v60 (flow bench, tree of cff829d)
     -
     -
     -
     - routed, OpenSTA
     - met
   * - Sequencer worst hold slack, slow (100 C and -40 C) and fast corners, 5% derate (seq_hold)
     - at least 0 ns
     - +0.119 ns (flow bench, tree of cff829d)
     -
     -
     -
     - routed, OpenSTA
     - met
   * - Sequencer routing and DRC violations after the stock flow (seq_route)
     - at most 0
     - 0
     -
     -
     -
     - routed, OpenSTA
     - met
   * - Enabled rail no worse than disabled on either peak, worst of the step 0, 10, 20 and 30 ns after EN (wake_sweep_better)
     - at least 0 mV
     - -2.58 mV
     - -1.39 mV
     -
     -
     - transistors
     - not met
   * - Enabled rail no worse than disabled on either peak, step 40 ns after EN (wake_sweep_better_40)
     - at least 0 mV
     - 3.60 mV
     - 7.33 mV
     -
     -
     - transistors
     - met
   * - Overshoot damper's extra shunt current at +40 mV above the pre-step rail (od_shunt_40mv)
     - at least 8 mA
     - 10.2 mA
     - 9.50 mA
     - 7.48 mA
     - 9.49 mA
     - transistors
     - not met
   * - Overshoot damper's shunt current at +40 mV above the pre-step rail, 2 ns after a 1 ns edge, from the model fitted to the block run (model_shunt_40mv)
     - at least 8 mA
     - 10.4 mA (CI's run of 4deb9a8)
     - 8.99 mA
     - 7.62 mA
     - 9.71 mA
     - model
     - not met
   * - Rail disturbance from EN rising, enabled copy against disabled before the step (wake_disturb)
     - at most 5 mV
     - 9.29 mV (wake bench, tree of 22fe571)
     - 4.37 mV
     - 5.65 mV
     - 15.4 mV
     - transistors
     - not met
   * - READY rises only once node A is within 10 mV of its final value, supplies ramped from 0 (startup_ready_order)
     - at least 0 ns
     - -259.1 ns (startup bench, tree of 22fe571)
     - -133.4 ns
     - -205.4 ns
     - -268.5 ns
     - transistors
     - not met
   * - Test-mode count drop, disabled less enabled, code 15, step fired by the sequencer for 100 ns (count_drop_margin)
     - at least 3
     - 7 (CI's run of a36cf7f)
     - 6
     - no value: the deck finds no operating point
     - 6
     - transistors with the sequencer
     - met where printed; open at ss_hot
   * - Step generator code-15 current, 15 to 29 ns after the edge, within 2% of 18.75 mA (step_full_scale)
     - 18.375 to 19.125 mA
     - 18.9 mA
     - 18.5 mA
     - 18.7 mA
     - 19.1 mA
     - transistors
     - met
   * - Step generator code-15 rise, 10 to 90% (step_rise)
     - 0.5 to 1.5 ns
     - 0.574 ns
     - 0.556 ns
     - 0.670 ns
     - 0.643 ns
     - transistors
     - met
   * - Step generator code-15 fall, 90 to 10% (step_fall)
     - 0.5 to 1.5 ns
     - 0.670 ns
     - 0.970 ns
     - 0.985 ns
     - 0.579 ns
     - transistors
     - met
   * - Comparator input offset, sigma over fixed-seed mismatch samples at tt (cmp_offset_sigma)
     - at most 1 mV
     - σ 1.28 mV of 20 samples
     -
     -
     -
     - transistors
     - not met
   * - Comparator decision, clock edge to output, at 5 mV overdrive (cmp_decision)
     - at most 0.8 ns
     - 0.516 ns
     - 0.738 ns
     - 0.770 ns
     - 0.411 ns
     - transistors
     - met
   * - Undershoot damper's extra source current 2 ns after a 40 mV rail dip (ud_source_40mv)
     - at least 2 mA
     - 1.40 mA
     - 1.72 mA
     - 1.10 mA
     - 1.04 mA
     - transistors
     - not met
   * - Undershoot damper's idle from VDDIO, 240 to 290 ns after EN, with a bleed offset the servo removes (ud_idle)
     - 30 to 450 uA
     - 66.1 uA
     - 83.2 uA
     - 138.0 uA
     - 137.2 uA
     - transistors
     - met
   * - Sequencer bench misses in the count and saturation cases (Icarus) (seq_count)
     - at most 0
     - 0
     -
     -
     -
     - RTL, Icarus
     - met
   * - VDD current with VDDIO absent, EN low (seq_noio_off_vdd)
     - at most 2 uA
     - 1.02 uA (CI's run of 4deb9a8)
     - 10.5 uA
     - 23.1 uA
     - 2.62 uA
     - transistors
     - not met
   * - VDDIO pin current with VDDIO absent, EN low (seq_noio_off_vddio)
     - at most 2 uA
     - 0.0008 uA (CI's run of 4deb9a8)
     - 0.00076 uA
     - 0.00093 uA
     - 0.0013 uA
     - transistors
     - met
   * - VDD pin current with VDD absent, EN low (seq_nocore_off_vdd)
     - at most 2 uA
     - 0.00055 uA (CI's run of 4deb9a8)
     - 0.00052 uA
     - 3.22 uA
     - 4.64 uA
     - transistors
     - not met
   * - VDDIO current with VDD absent, EN low (seq_nocore_off_vddio)
     - at most 2 uA
     - 0.0023 uA (CI's run of 4deb9a8)
     - 0.00049 uA
     - 7.29 uA
     - 10.2 uA
     - transistors
     - not met
   * - VDDIO pin current with VDDIO absent, EN high (seq_noio_on_vddio)
     - at most 2 uA
     - 0.0004 uA (CI's run of 4deb9a8)
     - 0.00025 uA
     - 0.00069 uA
     - 0.0017 uA
     - transistors
     - met
   * - VDD current with VDDIO absent, EN high (seq_noio_on_vdd)
     - at most 1.0 mA
     - 0.777 mA (CI's run of 4deb9a8)
     - 1.04 mA
     - 0.731 mA
     - 0.719 mA
     - transistors
     - not met
   * - VDD pin current with VDD absent, EN high (seq_nocore_on_vdd)
     - at most 2 uA
     - 0.00048 uA (CI's run of 4deb9a8)
     - 0.00046 uA
     - 2.10 uA
     - 3.12 uA
     - transistors
     - not met
   * - VDDIO current with VDD absent, EN high (seq_nocore_on_vddio)
     - at most 1.0 mA
     - 1.8e-06 mA (CI's run of 4deb9a8)
     - 4.5e-07 mA
     - 0.0061 mA
     - 0.0086 mA
     - transistors
     - met
   * - Enabled current 1.15 us after VDDIO comes up with EN high, both rails at their maximum (seq_noio_up)
     - 0.4 to 1.0 mA
     - 0.825 mA (CI's run of 4deb9a8)
     - 0.937 mA
     - 0.814 mA
     - 0.812 mA
     - transistors
     - met
   * - Enabled current 1.15 us after VDD comes up with EN high, both rails at their maximum (seq_nocore_up)
     - 0.4 to 1.0 mA
     - 1.01 mA (CI's run of 4deb9a8)
     - 1.52 mA
     - 0.768 mA
     - 0.719 mA
     - transistors
     - not met

The drawn blocks alone, in signoff/dr_od.toml and signoff/dr_bias.toml of the same run (DRC and
LVS clean):

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9 9

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
     - Status
   * - Overshoot damper's shunt current at +40 mV, extracted dr_od (od_shunt_40mv)
     - at least 8 mA
     - 10.2 mA
     -
     - 7.48 mA
     - 9.49 mA
     - transistors
     - not met
   * - Shunt idle current set by the servo, extracted dr_bias (bias_i1q)
     - 150 to 200 uA
     - 152.5 uA
     -
     - 177.2 uA
     - 141.6 uA
     - transistors
     - not met

Step response
-------------

The step bench puts an enabled and a disabled macro side by side on the bench rail and steps the
lane 0 to 20 mA in 1 ns. The figure shows the rail against its settled value at each corner, with
the enabled damper's node A beneath (step bench, `make step CORNER=...`, extracted dr_od and
dr_bias, tree of 2f860f9).

.. image:: step_response.png

The first ring-back is the figure that the positive peak cut judges. Node A collapses in the
leading dip to the floor and is lifted back into the ring-back by the floor's release, so the
later ring-backs are cut 75 to 83% while the first is cut 33 to 75% over the corners.

Peaks against step size
-----------------------

The model predicts the positive and negative peaks and the ring time for each step generator code
and for a 20 mA lane, at each corner (model bench at each corner, extracted dr_od and dr_bias,
tree of fea563e, plotted by model/plot_table.py).

.. image:: model_sizes.png

The model is fitted on rings of a 20 mA step, and it holds the transistors' positive peak within
1.2 to 2.3% there. At smaller steps it is less faithful: against the transistor step bench at 5
and 10 mA (`make -j4 sizes`, extracted dr_od and dr_bias, tree of fea563e) the positive peak is
within 4 mV at 5 mA, but at 10 mA the model gives 16.5 against 21.8 mV at tt and 13.4 against
31.5 mV at ss_hot. The negative peaks agree within 0.5 mV at both sizes. Read the curves below
20 mA as the shape of the damper's response, not as limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Positive peak, model / transistors
     - Negative peak
     - Ring time
   * - tt
     - 5 mA
     - 17.2 / 16.8 mV
     - 21.5 / 21.5 mV
     - 7.3 / 7.3 ns
   * - tt
     - 10 mA
     - 16.5 / 21.8 mV
     - 43.3 / 42.9 mV
     - 6.5 / 6.9 ns
   * - ss_cold
     - 5 mA
     - 14.5 / 17.2 mV
     - 21.6 / 21.5 mV
     - 6.8 / 10.4 ns
   * - ss_cold
     - 10 mA
     - 16.7 / 20.7 mV
     - 43.2 / 42.7 mV
     - 6.7 / 6.9 ns
   * - ss_hot
     - 5 mA
     - 14.2 / 17.6 mV
     - 21.8 / 21.9 mV
     - 6.9 / 10.9 ns
   * - ss_hot
     - 10 mA
     - 13.4 / 31.5 mV
     - 43.8 / 43.8 mV
     - 6.4 / 14.2 ns
   * - ff_hot
     - 5 mA
     - 15.5 / 16.1 mV
     - 21.5 / 21.7 mV
     - 7.3 / 7.4 ns
   * - ff_hot
     - 10 mA
     - 29.3 / 31.1 mV
     - 43.7 / 43.7 mV
     - 10.4 / 11.0 ns

Added rail noise
----------------

The enabled macro's own noise on the bench rail is an estimate from ngspice's .noise at the
operating point, integrated from 10 kHz to 10 GHz, against the disabled macro in quadrature. It is
an estimate, because ngspice has no periodic noise analysis and the comparators are stopped. It is
16.8 to 19.2 uV rms over the corners (model bench in the run above), against 1 mV.

Layout
------

dr_od and dr_bias are drawn in Magic from the kit's device generators (layout/dr_od.tcl and
layout/dr_bias.tcl). The shunt is one row of a hundred M1 fingers in two halves, with a dummy at
each end, and M2's finger between them.

.. image:: dr_od_layout.png

.. image:: dr_bias_layout.png

Test mode
---------

The test mode needs TEST high, CLK running at 500 MHz, IBIAS, and a tester channel on SENSE. The
sequencer owns the step: a rising START requests a window, which launches once TEST and READY are
high, fires STEP = CODE for 100 ns from the first counted sample, and counts the rising crossings
of VTH over 200 ns, so the count holds the step's leading ring and the ring of its release. DONE
rises 210 ns after STEP with COUNT. The program runs three windows with CODE = 15:

1. Reset the sequencer (RST_N low, then high, with CLK running) with TEST high and EN high.
2. Raise START and hold it. After the first window's DONE the sequencer holds STEP = CODE while
   START stays high. Wait five time constants of SENSE's 10 kohm and the channel (1 us for a 20 pF
   channel), read SENSE, set VTH 25 mV above it, and lower START, which drops the step.
3. At least 110 ns later (five decay times of the tank), pulse START with EN high, wait for DONE
   and read COUNT as count_on.
4. Lower EN, wait at least 110 ns, pulse START, wait for DONE and read COUNT as count_off.

A working damper gives count_off − count_on of at least 2; the project's own row asks for 3,
because each free count of a decaying ring is uncertain by one.

The tester must not:

* stop CLK while STEP is high, because the step is released only on a clock edge;
* release RST_N with CLK stopped, since the reset needs two edges to release;
* raise START again before DONE, or within a cycle after a window ends (that edge is ignored),
  or give START pulses shorter than 2 ns, which can fall between clock edges;
* drop START for less than two cycles while a request waits for TEST or READY;
* change CODE between the START edge and the launch;
* leave START high after DONE unless it wants the step held, since the step draws its current
  until START falls;
* start a window within 110 ns of a step edge or an EN change, or read COUNT while DONE is low.

A window whose TEST or READY falls ends with STEP low and DONE low, and a START edge that comes
while TEST or READY is low clears DONE and COUNT and waits, so a stale COUNT cannot be read as a
fresh one.

Known limits
------------

These are the rows that the macro misses, each with its worst figure from the run above; the
design notes give their causes.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Limit
     - Figure
     - What it means in use
   * - Power-up settling
     - node A 24 to 152 mV from its settled value at ss_cold, ss_hot and ff_hot, and 1.41 mA at
       ss_cold, 3 us after the last ramp, against 20 mV and 1.0 mA (powerup bench, CI's run of
       4deb9a8)
     - The stuck state of the first drawn core is gone, but after a power-up wake the servo takes
       microseconds to bring the idle in.
   * - Start-up
     - node A settles more than 300 ns after EN, against 40 ns; READY rises 31 to 167 ns after EN
     - READY does not yet mean settled.
   * - Wake cut at ss_cold
     - 26.8% with the step 40 ns after EN, against 27% (wake bench, tree of 22fe571)
     - A lane that wakes 40 ns after EN is damped a little less than the limit at 0 C.
   * - Enable disturbance
     - 4.4 mV at ss_cold and 5.7 mV at ss_hot, up to 15.4 mV at ff_hot, against 5 mV (wake bench,
       tree of 22fe571)
     - EN rising rings the rail by up to 15 mV at ff_hot.
   * - Shunt current at +40 mV
     - 7.48 mA at ss_hot, against 8 mA
     - The main rows are met; it is a budget for margin.
   * - Undershoot damper
     - 1.04 to 1.72 mA at -40 mV, against 2 mA; negative peak cut 5 to 8% (stretch 15%)
     - The dip is barely damped.
   * - Comparator offset
     - sigma 1.28 mV over 20 samples, against 1 mV
     -
   * - Supply sequencing
     - 2.6 to 23 uA from VDD with VDDIO absent and EN low at ss_cold, ss_hot and ff_hot; 2 to 10 uA
       from VDDIO or into VDD with VDD absent at the hot corners; against 2 uA. The enabled current
       is 1.5 mA at ss_cold and 1.01 mA at tt 1.15 us after VDD returns, against 1.0 mA (sequencing
       bench, CI's run of 4deb9a8)
     -
   * - Idle current of the drawn bias
     - I1q 141.6 uA at ff_hot, against 150 to 200 uA
     -
