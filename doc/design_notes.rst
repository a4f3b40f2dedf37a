Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations at tt unless an entry names another corner.

Overshoot damper and bias
-------------------------

* **Low stage gain at node A.** With M4 at L = 0.15 um and M3 at 0.5 um, node A's resistance was
  1.7 kohm instead of the 44 kohm that 1/gm2 gives, and the shunt's gain was lost. M4 went to
  L = 0.25 um and M3 to w = 20, l = 1.
* **Idle ratio of M1 to M2.** M2 is one finger of the M1 array, a geometric ratio of 100, but drain-induced
  barrier lowering of the 0.15 um fingers at the shunt's higher drain voltage raises the idle
  ratio to about 390. The servo's reference diode absorbs it, and I1q was re-sized to 160 uA.
  I1q still spreads from 124 to 219 uA over the corners.
* **Model bins break ratios.** The kit bins a 2 um nfet apart from a wide one, so w = 80, nf = 40
  gave 45.9 times a w = 2 device instead of 40, which put VBP 25 mV off. Ratioed devices are now
  repeated identical instances.
* **Model error with nf = 2.** A w = 4, l = 1, nf = 2 nfet stopped ngspice with a negative Dsub.
  That device uses nf = 1.
* **VBN pre-charge slew-limited.** A 5 pF hold fed by a 44 uA copy reached only 0.12 V in the
  pulse. The hold went to 0.5 pF and the copy to 175 uA, with node A clamped during stage 1.
* **Servo railed during stage 1.** Its input saw node A clamped at 0 V. The A filter is now held
  at the reference during stage 1.
* **Servo input pair starved.** A w = 2, l = 1 pfet pair left the tail in triode at the boosted
  current. It was widened to w = 10, l = 0.5.
* **Floor costs gain.** The follower floor (M5 from VFL) sourced about 6 uA at idle and still let
  node A fall 190 mV, because a follower needs about 80 mV per decade of current, and its idle
  current was the main conductance at node A. The cut was 29.5%. It was replaced by a flipped
  follower (XMFC, XMFL, XMFS) that draws 0.5 nA at idle.
* **No floor at all.** Without M5 the cut fell to 28.2% and node A fell 544 mV in the dip.
* **First flipped follower rang.** With its load gated by VBP and XMFC at L = 0.15 um it settled
  165 mV low and rang near 650 MHz (30.7% cut), because XMFC ran close to triode. XMFC went to
  L = 0.5 um and XMFS wider.
* **Floor fought the stage-1 clamp.** The rail disturbance of an enable rose to 14 to 22 mV. The
  floor's pull-down is now gated by ENB and its load is always on, so the floor's gate sits at VDD
  while VFL is low (6.1 mV).
* **Floor leakage.** XMFS at L = 0.15 um leaked 1.35 uA at ff_hot. At L = 0.35 um and w = 20 it
  leaks 3 nA.
* **Where the floor acts.** The floor catches node A 400 to 490 mV below idle, not 50 mV. The
  gain comes from its slow release, which lifts node A early in the ring-back (54% cut at tt, OD
  alone). The 50 mV floor of the plan is not what was built.

* **Enable disturbed the rail by 37 to 56 mV at ss.** The nfet-only VBN pre-charge switch could not
  pass about 1.0 V from a 1.62 V gate, so VBN stopped 150 to 180 mV low, node A sat at 1.25 V and
  M1 drew about 12 mA after the pulse. A regular-Vt transmission gate mended ss_hot (1.6 mV) but not
  ss_cold (33.5 mV). With both halves low-Vt the disturbance is 2.0 to 2.8 mV at every corner, for
  0.28 points of peak cut at tt.
* **Reference dead through stage 1.** The floor's pull-down grounded the VFL diode chain while ENB
  was high, so the servo's reference rose only after the clamp released. The chain now runs from
  EN on its own node, with a boost during stage 1, and only VFL waits for the clamp.
* **VBP left off by the pre-charge replica.** The 40x pre-charge replica sits 5 to 11 mV below the
  filter's replica, so after the pulse VBP drifts back with the filter's 90 ns time constant (78 ns
  to settle at ff_hot). Open.
* **Node A settles slowly after an enable.** The servo moves VBN at about 7 mV a microsecond and
  node A moves about 140 mV for each mV of VBN, so the 20 mV left by the VBN copy takes 50 to
  120 ns to correct. Open.

* **Wider M4 did not buy the cut at ss_cold.** With 14 and 16 fingers of M4 the cut was 30.5 and
  30.9% (OD and bias alone). Node A falls from 0.68 V to about 0.15 V in the leading dip, and the
  ring-back is damped mainly by the current that XMFS sources while the floor recovers. Doubling
  XMFS to 8 fingers gave 35.1%, with M4 at 14 fingers.
* **Wider floor sense device.** XMFC at w = 2.52 dropped the ss_cold cut to 28.2%; it stays at 0.84.
* **Shunt current at +40 mV at ss_hot stays near 7.5 mA.** Neither 14 nor 16 fingers of M4 raised it
  past 7.74 mA, so the limit is not gm4; the M1 to M2 mirror at high current is suspected. Open.

Undershoot damper
-----------------

* **74 uA of disabled leakage.** A name clash on one node (a resistor end and a switch gate)
  shorted an inverter output. The resistor node was renamed.
* **Filter resistance 2.6 times too large.** res_high_po was sized for about 2 kohm a square, but
  the kit's is about 325 ohm a square with about 685 ohm in each head. Resized.
* **Pre-charge could not move the filter.** Only the 10 uA bias drove 2 pF. Switched diode copies
  and sinks (110 uA during the pulse) were added, and their supply switch widened from 8 to 40 um
  because it left the gate 20 mV low.
* **Source device conducted during pre-charge.** The gate pull-up (1 um) and well switch (2 um)
  could not carry the cascode current, so about 1 mA flowed. They went to 4 and 10 um.
* **Low gain, 0.55 mA at -40 mV.** Drain-induced barrier lowering in an L = 0.15 sense pfet and
  the bleed's output conductance ate the difference current as the fold node moved 0.2 V. The
  sense went to L = 0.25, the bleed to L = 1, the cascode wider and the mirror ratio to 80.
* **Idle set open-loop.** The idle follows the ratio of bleed to sense at about 80 uA per mV of
  offset, so ff_hot drifted to 460 uA. A 38-transistor version with a slow idle servo held the
  idle at 0.20 to 0.24 mA over corners but gave only 1.2 mA at -40 mV, because the idle budget
  limits the sense current to about 190 uA and only a third of it swings for a 40 mV dip, and it
  took about 4 us to wake. It was not adopted.
* **Larger units alone do not hold the idle.** With mismatch on, the block's idle at tt was within
  3% of 184 uA for 12 of 20 seeds and 305 uA to 2.09 mA for the other 8 (ud_block bench). By the
  kit's matching figures the 1.25/0.5 pfet_g5v0d10v5 diode that sets the mirror ratio of 80 scatters
  about 15 mV, and the replica and nfet diode about 3.5 mV each, against about 0.6 mV that would keep
  the idle under 0.3 mA. Two versions with four-unit diodes and larger sense and bleed units lost
  the balance of sense and bleed (idle 2 and 23 mA), because any change of geometry moves that
  balance by a few percent. The idle servo below replaced this approach.

The idle servo compares two copies of a source unit with a 4 uA replica copy and integrates the
difference on a 0.5 pF trim gate. The trim gate drives a small nfet that steals part of the bleed
diode's current, so all nineteen bleed units follow. Its tail is about 10 nA after the wake (a
loop near 300 kHz) and 0.5 uA in a fast phase that starts when the source device goes live. The
failures below were met on the way.

* **Degenerated trim far from its balance.** With 400 kohm under the steal device the servo
  balanced with the trim gate at 1.11 V, while the preset to VBNU leaves it at 0.87 V. An
  undegenerated w = 0.42, l = 5 device balances within a few mV of VBNU at tt.
* **Slow tail bias kicked below ground.** A 5 nA bias node fell to -0.5 V when the tail node
  stepped and took microseconds to return. The bias diode now carries about 0.2 uA, and the tail
  is a w = 0.42, l = 4 device at about a twentieth of it.
* **Starved amplifier.** With 0.2 uA in regular-Vt w = 1, l = 2 loads the mirror node needed about
  40 ns to slew, so the fast phase did nothing. The loads are low-Vt w = 0.42, l = 1, the trim
  capacitor 0.5 pF and the fast tail 0.5 uA.
* **VBNU too slow for a short pre-charge.** The bias block's 10 uA took about 40 ns to lift
  0.5 pF of gates, and the shared PD master reached its final current only 60 ns after EN. VBNU
  now has a pfet master of its own in the UD bias section of dr_bias, and for the first 8 ns an
  8 kohm feed drives nine more diode units.
* **Pre-charge copies switched at drain or source.** Either way a step coupled into VBNU and
  dipped it 35 mV. The copies are now switched at their gates, through low-Vt transmission gates,
  because a regular-Vt gate passed VBNU about 50 mV short at ss_cold. A pfet_01v8_lvt has no
  model at L = 0.15, so those halves use 0.35.
* **VBPU kick reached the sense gate.** When the copies switch off VBPU jumps about 150 mV for a
  few ns, which the 26 kohm filter carried onto the held sense gate as several mV. The filter
  resistor is now open through the pre-charge, and a 3 kohm path joins the sense gate to VBPU
  from 10 ns after the source goes live until the fast phase ends.
* **Pre-charge copies 7% short.** The sinks copy the bleed diode, which carries 10 uA less the
  servo's steal, so VBPU and the sense gate sat 7 to 8 mV high at release. Thirty-two sinks now
  feed thirty copies.
* **Mirror gate slow to leave the well.** At 2 uA the mirror gate needs about 250 ns to fall to its
  idle level, and a fast phase that saw no copy current drove the trim the wrong way. Twenty diode
  units of their own and 80 uA preset the gate between the boost and release. Their gates sit on
  their own node, because on the mirror gate they added load.
* **Gate-switched fast tail.** Joining its 30 fF gate to VBNU took 26 fC and dipped VBNU 40 mV
  as the source went live. The fast tail is switched at its drain.
* **Servo wound up without VDDIO.** With VDDIO absent the copies carry nothing, so the trim gate
  ran to its rail. A VDDIO-present sense now holds the trim gate at VBNU, as before release.
* **Preset level shifter undefined without VDD.** Both inputs are low, and the latch settled with
  its switch half on, drawing 6 to 12 uA from VDDIO (sequencing bench, tt). A weak pull-up on the
  switch side decides it.
* **Trim out of range under mismatch.** With nineteen bleed units and 0.7 uA of steal, the trim
  could add at most 13 uA to the diode current, and one of 20 samples at tt (quiescent bench,
  schematic) left the source device at 18 uA of idle. Twenty units with about 1.2 uA of steal
  double that range, and that sample's source idle is 136 uA. The worst iq_mc sample is 0.927 mA
  (quiescent, tt, 20 samples, schematic), against 2.67 mA before the servo. Its VDD current is
  0.79 mA, so the rest of the excess over the 0.9 mA aim is in the core blocks.
* **Sense gate floating while disabled.** With the filter resistor open whenever the fast phase
  had not ended, the sense gate floated with EN low, and the macro leaked 3.40 uA at ff_hot, 1.91
  of it from VDDIO (leakage bench, schematic). The filter is now closed while EN is low, VBNU is
  held at VSS, and the boost switch is L = 0.35.
* **Second driver on the filter signal.** Rewiring the filter switch left the old inverter on its
  gate node beside the new nand, and the contention drew 164 uA at ff_hot with EN low. The old
  inverter was removed.
* **Supply sequencing.** With the present rail already up in the operating point the level
  shifters settled in states that no power-up reaches, so the sequencing bench ramps the present
  rail over 100 ns and measures 200 ns after each ramp, when the package ring has died away. At
  tt the VDD current with VDDIO absent and EN low is 3.98 uA (sequencing, schematic). In a tt
  transient of dr_ud and dr_bias alone VBPU sits 0.82 V below VDD there, so the servo's reference
  copy conducts about 1 uA, and about 2 uA flows from VBPU through the closed filter into the sense
  gate node. The sink on that node is not found yet. At ff_hot the VDD-absent
  cases draw 5.6 to 18.6 uA, for reasons not found yet. Once VDD comes
  up under a high EN the macro draws 38 mA from VDD while the UD draws 6 uA from VDDIO, so that
  current is in the core blocks. Open.
* **pfet w = 0.42, l = 20 at ss.** The kit's bin gives a negative Pclm and stops ngspice. That
  device is l = 8.
* **Wake longer than 40 ns.** After release, VBNU and the sense gate still settle for 50 to 100 ns,
  and a fast phase that ended earlier trimmed against that transient, so the idle at 250 ns was no
  better with the servo than with its inputs swapped. The source device goes live 22 ns after EN at
  tt (17 ns at ff_hot), and the fast phase now ends 125 ns after EN at tt (98 ns at ff_hot). The
  idle 240 to 290 ns after EN is 58 uA at tt and 117 at ss_hot (ud_block, schematic, with the
  injected offset), and was 75 at ss_cold and 136 at ff_hot before the disabled-state changes
  below. It is still rising towards the servo's balance of about 130 uA at tt. Finishing inside
  40 ns is open.
* **Fault invisible at nominal.** The trim gate's preset sits at the servo's balance, so with its
  inputs swapped the idle at 250 ns read the same. The ud_block bench injects 0.2 uA into VBNU,
  about 4 uA of bleed offset, which the sound servo removes and the swapped one doubles.
* **Source current at -40 mV.** It follows the idle, because the mirror gate must slew about
  100 mV in 2 ns. With the preset diodes' gates on the mirror it was 1.31 mA at tt, and 1.62 mA
  with them on a node of their own. With the wider trim range and the disabled-state changes it is
  1.43 mA at tt and 1.10 at ss_hot, and was 1.78 at ss_cold and 1.11 at ff_hot before those
  changes (ud_block, schematic), against 2.09 mA at tt with 606 uA of idle. Raising the idle would
  cost the UD's 0.2 mA budget, so this row is open. The negative peak cut is 7.5% at tt (step,
  schematic), against 6.4% before the servo.

Step generator
--------------

* **Slow rise, 9.4 ns.** Switching each bit's pfet source at its supply side kicked the shared bias
  line, which took about 7 ns to recover. Each source's current is now steered, either into its
  bit's gate node or to VSS.
* **Code-15 current followed the rail by 20%.** Drain-voltage sensitivity of the pfet sources and of
  L = 0.25 sinks. L = 1 sources and L = 0.35 sinks brought it to about 9% from 1.55 to 2.0 V; a
  pfet cascode ran into triode at 1.55 V and was removed.
* **Leakage of 1.16 uA at ff_hot.** The L = 0.15 pfets of each bit's second inverter. They went to
  L = 0.35 at half width (7.5 nA).
* **Netlist error.** An nfet at w = 0.4 is below the kit's minimum; it is 0.45.
* **The step generator damped the rail.** In the test-mode bench with the damper disabled the
  ring-backs were 64.7, 39.5 and 23.6 mV, where the package tank gives 72, 49 and 33 mV, so the
  disabled count was 2 and not 3. The generator's current followed the rail at 120 MHz (about
  6 mS), adding damping that a lane does not have.

* **Conductance of 3.6 mS after the first fix.** Sink cascodes, a longer reference mirror and a bias
  held to the rail took the conductance at 120 MHz from 5.7 to 3.6 mS at tt. The pfet sources' own
  drain conductance (about 1.4 mS) and a source cascode that went into triode at ss_hot remained,
  because the source, its cascode and the series switch did not fit above a 0.98 V sink gate in
  1.62 V. The series switch was removed (each bit's gate node is shorted to VSS while off), and the
  sinks and their diodes went to low-Vt. The conductance is 0.98 mS at tt, 1.37 at ss_hot and 0.90
  at ff_hot (step_block bench).
* **Full scale 5 to 11% low and corner-dependent.** With a narrow gate diode against wide
  multi-finger sinks the ratio moved about 4% between tt and ff_hot, and regular-Vt sink cascodes
  left the sinks 0.37 to 0.44 V of Vds, near triode at the hot corners. One diode finger as wide as a
  sink finger holds the ratio within 0.6% over corners, and low-Vt sink cascodes give the sinks 0.5
  to 0.66 V. Code 15 is now 18.85 mA at tt and at least 18.42 mA at every corner, which restored the
  disabled test-mode count of 3 at ss_hot and ff_hot; the conductance rose to 1.0 to 1.7 mS.
* **Fall edge of 1.9 to 2.6 ns at ss_hot after the resize.** The gate pull-down must sink the larger
  source current too. A short pull-down (w = 3, l = 0.25) gives 0.98 ns.
* **Cascoding the reference mirror** with the sink cascode bias made the conductance worse (4.0 mS),
  so it was dropped.
* **Fall edge.** A strong gate pull-down with a fast driver gave a 0.19 ns fall; a weak one left the
  gate node several hundred mV up while off, so 12.9 mA flowed with STEP low. The pull-down stays
  strong and its driver is weak and long.

Comparator
----------

* **Bare StrongARM with its inputs at VDD.** The input pair's channel charge moved the filtered VTH
  by 36 to 44 mV peak to peak, and an incomplete tail reset left a memory, so decisions alternated.
  A tail reset device and a static preamplifier were added.
* **8 mV of hysteresis.** A NAND latch loaded the StrongARM outputs differently in each state. Equal
  inverters now drive a NOR latch (about 0.15 mV).
* **Kickback ripple of 12 mV** with 0.2 pF on VTH. The on-die filter is now 5 pF behind about
  0.9 kohm.
* **Offset.** Doubling the preamplifier pair to W = 80 made the offset worse (sigma 2.6 mV), so
  the pair stays at W = 40. Sigma is 1.72 mV over 19 seeds at tt, against 1 mV; open.
* **Systematic offset of -5.1 mV at ff_hot** (cmp_block bench, one sample), against -1.6 mV at tt
  and -1.0 mV at ss_hot. Kickback through the preamplifier's gate-drain capacitance is suspected;
  it is not explained yet. Open.
* **384 uA of leakage at ff_hot.** With the clock stopped low, the comparator on the inverted
  phase sat evaluating with equal inputs, and both SR latches settled balanced in the operating
  point, about 130 to 190 uA each. Physically a latch resolves, but the operating point that the
  benches start from does not. TEST now gates the clock, so the StrongARM rests in reset, and clears
  the latch; the macro then leaked 1.35 uA at ff_hot (leakage bench).

Benches
-------

* **Parameters in .control.** ngspice does not expand {vdd} inside .control, so a measure with
  val={vdd/2} failed. Figures are computed with let from measured vectors.
* **Comparison in let.** `>` in a let expression is taken as an output redirect. The benches use
  gt and lt.
* **Simulation time.** The step bench took 2.8 minutes with the overshoot damper alone and
  6 minutes with the first undershoot damper (163 transistors), because device evaluation is most
  of the time. The record was shortened to 120 ns after the step, five decay times of the tank.
