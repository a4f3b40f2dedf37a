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
  filter's replica, so after the pulse VBP drifts back with the filter's time constant. Open, and
  part of the start-up miss below.
* **Node A settles slowly after an enable.** The first estimate, 50 to 120 ns, was read from the
  wake bench, where node A is never compared with its settled value. The startup bench compares it
  with a copy that runs from its operating point, and node A is still 118 mV low 300 ns after EN at
  tt (86 mV at ss_cold). See the start-up section below.

* **Wider M4 did not buy the cut at ss_cold.** With 14 and 16 fingers of M4 the cut was 30.5 and
  30.9% (OD and bias alone). Node A falls from 0.68 V to about 0.15 V in the leading dip, and the
  ring-back is damped mainly by the current that XMFS sources while the floor recovers. Doubling
  XMFS to 8 fingers gave 35.1%, with M4 at 14 fingers.
* **Wider floor sense device.** XMFC at w = 2.52 dropped the ss_cold cut to 28.2%; it stays at 0.84.
* **Shunt current at +40 mV at ss_hot stays near 7.5 mA.** Neither 14 nor 16 fingers of M4 raised it
  past 7.74 mA, so the limit is not gm4. The mirror was not the cause either. With the bias held
  at its idle values (stab bench, peak point) the same +40 mV gives 10.3 mA at ss_hot, and in
  od_block the shunt current peaks 2 ns after the step and then sags. M4's gate-source capacitance
  (about 0.23 pF) against the 1.5 pF VBP hold couples 13% of a rail step onto VBP, so M4 sees only
  87% of the step. A 5 pF hold gave 9.0 mA, and the 3 pF hold that was kept gives 8.54 mA at ss_hot
  and 10.7 to 10.9 mA at tt and ss_cold (od_block, schematic). With dr_od and dr_bias extracted it
  is 7.48 mA at ss_hot (10.2 at tt), because node A's drawn capacitance slows the stage in the 2 ns
  after the step. The three attempts (wider M4, the 3 pF hold, the 5 pF hold) leave the row open.
* **A larger VBP hold broke the wake.** With 5 pF and the old pre-charge, the 400 uA replica and the
  5 kohm stage-2 path left VBP 170 mV above its replica when the pulse ended (startup bench, tt),
  and with 3 pF the wake cut at ss_cold fell to 13.7% and the enable disturbed the rail by 7.2 mV at
  tt (wake bench). The stage-1 resistor, the stage-2 resistor and the stage-2 transmission gate were
  scaled to the 3 pF hold, which restored 40.4% at ss_cold and 1.8 to 3.3 mV (wake bench,
  schematic).
* **First ring-back late at ss_cold (34%).** In the leading dip M4 falls from 330 to 96 uA, and the
  floor's XMFS could source only 230 uA with its gate at node A's level, so node A fell to 0.11 V and
  sat near 0.31 V until the rail came back. Node A reached its idle level only as the rail crossed
  the pre-step level, 1.5 ns later than at tt. The attempts, from the OD and bias alone on the bench
  rail (first ring-back above the settled rail, disabled 75.4 mV):

  - The floor's reference diode as four copies of XMFC, so the trip point tracks: 52.3 mV at
    ss_cold, worse, because the floor was still out of current.
  - XMFS twice as wide at L = 0.35: 44.3 mV at ss_cold, but 43.1 and 49.2 mV at ss_hot and ff_hot,
    because the doubled gate slowed FG.
  - XMFS at L = 0.25, 16 fingers, with XMFC at w = 1.0: 44.0 mV at ss_cold and 36.3 mV at ff_hot;
    with the 3 pF VBP hold, 42.6 mV at ss_cold. Kept.

  The full step bench gives a 43.3% cut at ss_cold (schematic). Wider XMFS (20 fingers) gave
  39.5 mV at ss_cold but 45.3 mV at ff_hot.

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

* **Enable disturbs the rail with the servoed UD.** With the idle servo's wake sequence the rail
  disturbance of an enable is 5.8 to 15.1 mV (wake bench, dr_od and dr_bias extracted), against
  3.7 mV at tt with the undershoot damper of the first circuit on the same extracted core, so most
  of it comes from the undershoot damper's wake; which part of it is not traced yet. Open.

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

* **Where the conductance at 120 MHz comes from.** We split the block's VDD connection device by
  device in an AC run at 120 MHz. About 1.0 of the 1.08 mS at tt flows in the sink cascodes'
  drains, and holding the four gate nodes still removes 0.8 mS of it, so the gate nodes move with
  the rail. They move because PB and PC follow the rail only to 0.14% and 2.4%, VC moves 4%, and
  each gate node picks up the rail through its source cascode's drain junction and overlap. Any
  source error reaches the rail nine times over through the sink mirror. Four times the MOS
  capacitance on PB and three times on PC and VC brought the conductance to 0.81, 1.17, 1.11 and
  0.77 mS at tt, ss_cold, ss_hot and ff_hot (from 1.08, 1.69, 1.47 and 1.00, step_block). The
  direct coupling into the gate nodes remains, which a pfet cascode hanging from the rail cannot
  avoid.
* **A stiffer VC made it worse.** Eight times the current in XPV and the VC diodes raised the
  conductance at ss_cold to 1.85 mS, because XPV has only 0.1 V of Vsd there and then follows the
  rail. It was not kept.
* **Full scale sagged after the edge.** Code 15 read 2.4% under its operating-point value 15 to
  29 ns after the edge, because the sinks' turn-on kicks VC through the cascodes' Cgs and VC
  recovers through 6 uA of bias. The larger VC capacitor cuts the kick, and code 15 read 19.14 mA
  at tt and 18.68 mA at ss_cold, 0.2 mA over the band at tt. One diode finger of 8.6 um against
  sink fingers of 8.57 um lowers every bit by 1.2%.
* **Rise near 0.5 ns.** The rise was 0.50 to 0.58 ns over the corners, at the edge of the band,
  because the diode-connected gate node settles in about 80 ps once XPD lets go. A slower release
  (the inverter that drives XPD at L = 1) did not change it. A MOS capacitor on each gate node,
  weighted like the bit, gives a rise of 0.56 to 0.67 ns and a fall of 0.58 to 0.99 ns over the
  corners, and code 15 reads 18.47 to 19.07 mA (step_block). It costs about 4% of conductance,
  which ends at 0.84, 1.20, 1.15 and 0.80 mS at tt, ss_cold, ss_hot and ff_hot.

* **Test-mode margin at ss_cold, a step generator with headroom (not kept).** At ss_cold, 1.62 V,
  PC sat at 0.1 V with XMC in triode and the bit sources had 0.29 V of Vsd, so code 15 followed the
  rail by 2.3 mS at DC (step_block: 18.10 mA at 1.55 V against 19.13 mA at 2.0 V). We tried lvt
  source cascodes (8 um a finger for each 150 uA, l = 0.35) with XPC at w = 8, unit pfet sources
  (w = 16, l = 1) and a diode finger of 8.72 um. Code 15 read 18.47 to 19.10 mA over the corners and
  the conductance at 120 MHz fell to 0.65, 0.90, 0.97 and 0.60 mS at tt, ss_cold, ss_hot and ff_hot
  (from 0.84, 1.20, 1.15 and 0.80), but code 15 still moved 4.8% from 1.55 to 2.0 V at ss_cold. In a
  shortened test-mode deck at ss_cold (EN low throughout, extracted dr_od and dr_bias) the third
  disabled ring-back cleared VTH by 5.32 mV against 5.24 mV with the present cell. A gain of
  0.08 mV did not justify the change, with ff_hot's full scale 0.03 mA inside the band, so the
  cell was not kept.
* **Where the rest of the slope is.** At ss_cold the reference mirror XM (L = 4) gives 2.2% more
  current at 2.0 V than at 1.5 V, because its drain follows the rail, and the sinks' ratio moves
  0.7% because VC follows the rail through XPV, which has under 0.15 V of Vsd. An lvt cascode on XM
  with its gate on IBSTEP left XM near triode and coupled the rail into IBSTEP through its Cgd
  (0.94 mS). XM at L = 8 took the slope from 3.0 to 2.3% only. Lowering VC by an lvt diode gave
  XPV headroom but barely changed the conductance at 120 MHz (0.91 against 0.97 mS at ss_cold,
  scratch AC deck, schematic).
  lvt pfet sources cut the slope to 2.5% but leaked 2.1 uA at ff_hot. None was kept.
* **Where the conductance at 120 MHz is.** In the lvt-source variant above, holding the four gate
  nodes still takes the block's conductance at ss_cold from 0.83 to 0.17 mS, and holding PB, PC and
  VC ideally takes it only to 0.58 mS, so most of it reaches the rail through the gate nodes by a
  path other than the bias lines. On the present cell (scratch AC decks at tt and ss_cold,
  schematic) low-ESR decoupling on PB, PC and VC (L = 5 MOS capacitors of the same area) changed
  nothing, and the sink cascodes at twice the width raised it from 0.97 to 1.02 mS at ss_cold, or
  at L = 1 to 1.16 mS. Not traced yet.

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
  the pair stayed at W = 40. Sigma was 1.72 mV over 19 seeds at tt, against 1 mV.
* **Preamplifier in triode, so -5.1 mV at ff_hot.** The tail resistor sets the tail current to
  PS/RT, so the drop across each load is PS·RL/(2·RT), and with RL/RT = 1.6 it grew past the
  pair's Vgs less Vdsat. At ff_hot the loads took 0.84 V and left the pair 49 mV of Vds, with a
  differential gain of 0.40 (3.7 at tt, 10.5 at ss_cold), so the StrongARM and its kickback set
  the offset there. RT now equals RL within the heads, the drop is 0.38 to 0.55 V over the
  corners, and the gain is 5.4 to 6.4 at every corner (operating point and AC of dr_cmp alone).
* **Preamplifier bandwidth.** With the old loads the preamplifier passed 79 to 89% of a 120 MHz
  rail signal against its DC gain (ss_hot to tt), so a ring-back 4 mV over VTH read as under it.
  At ss_cold (84%) this was enough to miss a third disabled ring-back 3.7 mV over VTH. Loads of
  about 5 kohm give 94% at every corner.
* **Offset bench read the kicked threshold.** cmp_block read the filtered threshold at the output's
  flip, and that node carries 1.8 to 3.8 mV of kickback ripple, so one sample's offset moved by
  up to half of it. The threshold now sits still and the rail, which is also the compared input,
  ramps at 40 uV/ns across it, as a ring-back does against VTH. The offset is the rail's excess at
  the first rising decision.
* **Where the offset is.** By the kit's matching the StrongARM's latch pairs (w = 2, l = 0.15)
  gave about 5.5 mV at the StrongARM input, more than its input pair. A larger preamplifier pair
  alone (W = 64, L = 1.25) left sigma near 1.2 mV, and narrow loads (w = 1, l = 14) added as
  much offset as the pair, because a load mismatch enters as dR/R over gm/Id. Loads of w = 4 and
  latch pairs of w = 3, l = 0.2 are the sizes that still decide within 0.8 ns at ss_hot. Latch
  pairs of w = 4, l = 0.3 took 0.89 ns there. Sigma is now 1.28 mV over 20 samples at tt
  (cmp_block, mean +1.40 mV), against 1 mV; open. A second, small preamplifier stage that raises
  the gain ahead of the latch is the next step.
* **Systematic offset, largest at ff_hot.** Without mismatch the rail must exceed the threshold by
  1.33 mV at tt, 0.71 at ss_cold, 0.87 at ss_hot and 3.24 mV at ff_hot before the first decision of
  1 (cmp_block), because the last decision's kickback is not fully gone from the preamplifier's
  outputs one clock phase later. The threshold's kickback ripple is 3.7 mV peak to peak at tt and
  7.0 mV at ff_hot. This raises the effective VTH for a ring-back by the same amount. Open.
* **Supply current.** The lower loads take the comparator from 148 to 338 uA at tt (268 to 427 uA
  over the corners), in test mode only.

Test mode
---------

The tester program in the testmode bench runs three windows at code 15. START rises at 20 ns with
EN high and stays high, so the sequencer holds the step on after the first window, and VTH is
sampled 25 mV above SENSE at 1260 ns, about 1 us after the hold begins. START falls at 1270 ns,
the second window (EN high) is launched by a 20 ns START pulse at 1400 ns, EN falls at 1640 ns and
the third window (EN low) is launched at 1760 ns. Every START thus comes at least 110 ns (five
decay times of the tank) after the last step release or EN change. The entries below up to the
release's ring are from the first program, whose step lasted as long as START.

* **Windows started on the last event's ring.** The EN-low window used to start 70 ns after the
  previous step release and EN's fall, while the rail still rang about 4 mV. With 110 ns of quiet
  the rail moves 0.5 to 0.7 mV peak to peak in the 20 ns before the EN-high START and 2.0 to 2.3 mV
  before the EN-low START (ss_cold and tt, schematic).
* **Third disabled ring-back over VTH and still not counted.** With the new program and the old
  comparator and step generator, the third disabled ring-back peaked 3.7 mV above VTH at ss_cold
  and count_off stayed 2. The 1 ns sampling loses about 2 mV of a 29 mV ring-back, and the old
  preamplifier passed only 84% of a 120 MHz ring at ss_cold (see Comparator). With the new
  comparator the same ring-back, 3.95 mV over VTH, is counted.
* **Disabled damping other than the step generator.** At ss_cold the third disabled ring-back is
  about 28 mV, where 18.5 mA into the bare tank gives 32.5 mV. The loss equals about 3 mS across the
  tank, of which the step generator is 1.2 mS and the two comparators 0.2 mS. The rest is in the
  disabled dampers and bias and is not traced yet.
* **Step from the bias block.** The EN-low window measures 18.30 mA at ss_cold and 19.12 mA at tt
  from the board current, where step_block gives 18.47 and 18.93 mA from an ideal 20 uA. The
  difference is IBSTEP from dr_bias.

* **Disabled count 2 at ss_cold on the drawn core.** With dr_od and dr_bias extracted and the
  servoed undershoot damper, the third disabled ring-back at ss_cold peaks 3.7 mV above VTH (3.95 mV
  on the schematic of the first blocks) and is not counted, so count_drop is 1 there (testmode
  bench). The step in the macro measures 18.31 mA at ss_cold, under the 2% band that step_block
  holds with an ideal 20 uA bias, because IBSTEP from dr_bias is low. Open.

* **Disabled damping at ss_cold by block.** An AC run at 120 MHz of the disabled macro with code
  15 on (scratch deck, extracted dr_od and dr_bias) gives the real part of each block's admittance
  from the rail: step generator 1.17 mS, bias 0.39, comparators 0.27, undershoot damper 0.07, and
  the overshoot damper nothing, 1.9 mS in all against the tank's 23.7 mS (1.6 mS at tt). The
  third disabled ring-back comes about 21 ns after the step, so each mS costs it about 4%, or
  1.2 mV. With EN low through the whole program (VTH then sampled on the ringing rail, 1.7 mV
  lower) the same ring-back clears VTH by 5.24 mV and is counted, so the limit lies between 3.7 and
  5.2 mV of margin at ss_cold. The attempts on it are the quiet tester program, the comparator
  rework and the step generator above; the count at ss_cold stays 2. Open.

* **The release's ring counted too.** With the sequencer owning the step, each window fires it for
  100 ns from its first counted sample, so the count holds the leading ring and the ring of the
  release, whose first excursion is upward. The tester program now holds START after the first
  window, so the sequencer holds the step on, and reads SENSE through a 20 pF tester channel 1 us
  later, five time constants. At ss_cold the windows give 2 enabled against 8 disabled, a drop of
  6, and SENSE reads 0.17 mV above the die rail (testmode bench, extracted core, the tree just
  before bfde584 with SENSE read 20 ns earlier, before the power-on detector). A corner runs 2 us
  of simulated time, about 26 minutes alone on the machine.
* **No operating point with the detector.** In CI's run of 18aa107 the testmode deck found no
  operating point at ss_cold and ss_hot: gmin and source stepping failed, and the transient
  stopped at its first step, so no count was printed. At tt and ff_hot it gave 1 and 2 enabled
  against 8 disabled. The other benches that start from an operating point converged. The deck
  now gives the detector's nodes a nodeset in the state that a settled supply leaves. With it the
  deck runs at ss_cold (2 enabled against 8 disabled, drop 6, SENSE read 0.17 mV above the rail),
  but at ss_hot it still finds no operating point (single-bench runs of 8e3ee4c). Open.
* **Launch phase and threshold margin.** `make -j4 phase` gives 1 enabled against 8 disabled at
  each of the eight launch phases at tt, and `make vth` at ss_cold gives 2 against 9 with VTH 4 mV
  low and 1 against 6 with VTH 4 mV high, drops of 7 and 5 (testmode bench, extracted core, tree
  of 73bcc06 before the power-on detector, ten runs sharing the machine).

Sequencer
---------

The sequencer (rtl/dr_seq.sv) owns the step. A rising START, seen while the sequencer is idle,
clears DONE and COUNT and arms a request, which launches once the synchronised TEST and READY are
both high and is withdrawn if START falls first. The window runs WINDOW = 100 cycles, with
STEP = CODE for STEP_CYCLES = 50 of them from the first counted sample, so the count holds the
step's leading ring and the ring of its release. After DONE, while START, TEST and READY stay high,
STEP returns to the launched code until START falls. A window whose TEST or READY falls ends with
STEP low and no DONE. RST_N passes a two-flop synchroniser, and START's two stages and edge register
read as START high after a reset, so only an edge after reset launches.

=====================================  ======================================
Event                                  Time
=====================================  ======================================
START edge at the pin to STEP rising   6 or 7 clock edges (12.9 ns in the bench)
STEP on                                exactly 50 cycles (100 ns)
First counted sample                   cmp0's at the edge that raises STEP
DONE, with the final COUNT             WINDOW + 5 cycles (210 ns) after STEP rises
TEST, READY or START falling to STEP   5 clock edges
=====================================  ======================================

Each comparator output is captured a whole period after its deciding edge, on the next edge of the
same kind, because its SR latch holds the decision until the next one. cmp1's sample reaches the
rising-edge logic through a latch open while CLK is high. A 7-bit LFSR times the window, and the
count is a 15-bit thermometer that saturates at 15 by itself.

The sequencer's own bench (tb/dr_seq_tb.sv) runs in Icarus against a rail model that rings at
120 MHz from the STEP that the sequencer fires, sampled by two comparator models with the slowest
(0.84 ns, ss_hot) and fastest (0.32 ns, ff_hot) decisions of cmp_block at 1 mV and 100 mV. It has
31 cases: 15 count and saturation cases, and one each for a START refused for TEST or READY, a
START withdrawn, a one-cycle START, START widths of 1 to 40 ns, the hold after DONE, TEST or READY
falling mid-window, a reset with START high and low, a START edge inside a window and a second
window. tb/run_seq.py runs it and the reset test. The bench was also run against 16 broken copies
of the RTL, and 15 of them fail it (the one that passes is the reset gap below).

* **Every case passed on a broken bench.** A conditional expression on strings fails at run time
  in vvp: it prints "%load/v error" on stderr, exits 0 and leaves every miss empty. The cases
  now use if and else, and tb/run_seq.py fails on any text on stderr and checks that the MISS
  lines add up to the failures figure.
* **Icarus 12 and strings.** It cannot initialise an array of strings in its declaration, and it
  does not accept a string task port as inout, so the case names are assigned in an initial block
  and the misses are collected in one string of the bench.
* **Relative run folder.** A relative $SIGNOFF_DIR broke the vvp run, which starts inside the run
  folder. The runner makes the path absolute.
* **Stale result and a step as long as START.** The first RTL launched only on a START edge with
  TEST and READY already high, left DONE and COUNT from the last window after a refused START, and
  kept STEP on for as long as START stayed high, so a one-cycle START returned COUNT 0. A reset
  released with START high fired a window, because START's synchroniser reset to 0. All three were
  listed misses of the bench until the rework above.
* **A one-cycle START was withdrawn before launching.** Launch now takes priority over withdrawal.
* **The reset test holds X for six edges only.** With X held on the inputs, COUNT and DONE turn
  unknown after about ten cycles, so the test reads every output six edges after reset. Open.
* **An off-by-one window is hard to see.** The rings end well inside the window, so a window one
  cycle long or short changes no count; the window-edge case checks the DONE cycle instead.

The stock OpenROAD flow (flow/) takes dr_seq to a routed block of 208 cells, 75 of them flops and
one latch, and times it at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, one corner a session, with
the routed netlist's parasitics and a 5% derate. The comparator input delays count from CLK at the
macro's pin, where the comparators take it: at most 0.84 ns (1.00 ns for cmp1 behind its clock
inverter), and at least the fastest decision at the analog corner of the same process.

* **Slow cells at ss.** Synthesis maps against the typical Liberty, where three or four pfets in
  series cost little. Four stems in the slow-cell list matched no cell, so a2111o (1.0 ns) reached
  the count path. The list now names those families and the or2, or2b, or3b, or4b and nor4b cells.
* **Two gates a register.** At ss_n40C_1v60 a flop takes 0.8 ns from clock to Q and 0.35 ns of
  setup, which leaves about two inverting gates in the 2 ns period. The first RTL's count enable
  and cycle compare took five gates (-0.79 ns). The decodes that end the step and the window are
  now registered in three parts a cycle ahead, and COUNT's binary value is registered from the
  thermometer.
* **Comparator captures half a period later.** The 0.77 ns decision, the input buffer and the
  falling-edge flop's setup missed a 1.0 ns half period by up to 0.47 ns, and cmp1's clock inverter
  adds 0.16 ns that cmp_block did not hold. The whole-period capture leaves 0.38 ns of setup slack
  on cmp0's capture and 1.08 ns on cmp1's at ss_n40C_1v60 (flow bench on the tree of cff829d),
  and a flop in place of cmp1's latch would need 1.1 ns inside half a period.
* **Set flops.** The library's set flops are slow and left tie cells and unused outputs without
  parasitics, which stopped the flow. START's synchroniser stores START inverted and resets to 0.
* **Hold on the cmp1 capture.** Mixing ff_hot's decision with the slow clock tree gave -0.16 ns.
  Each Liberty corner now takes the fastest decision of the analog corners of its own process.
  There is no analog corner at -40 C, where the comparator is about 0.02 to 0.03 ns faster by the
  trend from ss_hot to ss_cold, inside the 0.12 ns hold slack.
* **STEP loads.** dr_step's STEP inputs load 4.9 fF (STEP0) to 37 fF (STEP3), measured as gate
  charge at tt; the SDC loads them with that plus 10 fF of wire.

Model
-----

model/rail.py holds the bench rail and the dampers as eight states: the inductor current, the
rail, the overshoot damper's zero (VBP's filter), node A, the floor's gate FG, the undershoot
damper's zero, its bleed gate VBNU and its mirror gate. M1, M4 and the source device follow EKV
curves, M1 with a mobility term, and M3 and M4 have triode knees. One block run a corner drives
dr_bias, dr_od and dr_ud from a stiff rail for 435 ns (a +40 mV level, four lane-like rings, the
93 mV dip of 4 ns, then levels of ±20 to ±100 mV) and reads only pin currents through 0 V sources
and the port nets asense, vbp and vbnu. The fit writes model_params.json in the run folder and the
model reads it back before use. The figures in the entries below come from model bench runs
while the fit was developed (signoff sim at tt and ss_cold, dr_od and dr_bias extracted), unless an
entry names another run.

* **Fixed shunt curve too steep.** The plain EKV curve overestimated M1's current by up to 45%
  with node A above 1.1 V. A mobility term took the curve's error from 5.7 to 1.9% rms.
* **Dynamics fitted over the whole block run.** After a large level the slow bias stays off for
  hundreds of ns (node A's baseline 0.15 V up, VBN drifting, the bleed moving), which no state of
  the model holds, and the peak errors swung from -25 to +33% at tt. The rings come first in the
  stimulus now and the dynamics are fitted on them alone, which brought every corner within 5%.
* **Ring stimulus too clean.** Half-sine rings had a narrower dip than a lane step, and ring-backs
  of 15 to 24 mV sent ss_cold's error to +10% against its real 29 mV ring-back. The rings are now
  the bench rail's answer to a lane step with ideal one-sided dampers, 10 to 40 mV.
* **Undershoot damper 12 to 20% short.** VBNU swings -12 mV in the dip and +5 mV in the
  ring-back and moves the bleed current. A VBNU state fitted against the port brought the UD's
  charge within about 6%.
* **Floor release.** Matching both the ring-backs and the release bumps needed FG coupled to node
  A through XMFS's gate-drain capacitance.
* **Speed.** numpy's scalar overhead and np.interp were most of the integration time; math
  functions and a bisection drive made it about four times faster, and a 200 ps step limit in
  the block deck saved a fifth of its run.
* **Left open.** In the CI run of fea563e the model's dip is 0.9 to 1.2 mV deeper than the
  transistors' at every corner, because its overshoot damper draws about 0.4 pC too much in the
  dip. At ff_hot its ring time is 14.8 ns against 11.0 ns, a ring that sits near the ±10 mV band.
* **Smaller steps.** `make -j4 sizes` (tree of fea563e) puts the model's table against the
  transistor step bench at 5 and 10 mA. The negative peaks agree within 0.5 mV and the positive
  peaks within 4 mV at 5 mA, but at 10 mA the model's positive peak is 16.5 against 21.8 mV at tt
  and 13.4 against 31.5 mV at ss_hot, and its ring time at ss_hot 6.4 against 14.2 ns. The fit
  sees only rings of about the size a 20 mA step makes; why the model loses the 10 mA ring-back
  is not traced. Open; the datasheet gives the table.
* **Planted fault not countable.** With M4's fingers at 5 um (tests/faults/od_m4_half_width.patch)
  the model's shunt current at +40 mV falls to 6.64, 5.63, 5.04 and 6.64 mA at tt, ss_cold, ss_hot
  and ff_hot, and model_fit fails at every corner. The row already fails at ss_hot without it, so
  the faults check cannot count the catch. The model's own peak cut was tried as the fault's row
  and moves the other way (33.7 to 38.0% at ff_hot, 44.4 to 41.3% at ss_cold, model_fit on a
  patched copy); why the cut rises at ff_hot is not traced. In CI's run of a36cf7f, with dr_bias
  redrawn for the EN reset pulse, the unpatched row read 8.06 mA at ss_hot and the faults check
  counted the catch. In CI's run of 4deb9a8, after the wake retune, it reads 7.62 mA there again,
  so the fault is pending once more. The block run differs from da0e104's by under 5 uV on node
  A and 0.4 uA in the OD pin, yet the fit's OD dynamics stage ends in another minimum (od_fit_rms
  1.24 against 0.22); with 300 evaluations in place of 100 both runs end where they did
  (model_fit at ss_hot, and the fit rerun on both block runs). The fit needs more than one start
  before this row can be read as the transistors' figure; the transistors give 7.48 mA.
* **Half the floor device.** With XMFS at 2.5 um fingers, model_fit gives a peak cut of 51.5% at
  ff_hot against 33.7% (37.5% against 44.4% at ss_cold). The transistors were not run with it; it
  belongs to the floor's rework.

The rail noise is an estimate from ngspice's .noise (model/noise.py): the enabled macro on the
bench rail at its operating point, with node A set near its idle, integrated from 10 kHz to 10 GHz
and taken against the disabled macro in quadrature. The comparators are stopped. The kit gives a
fully-on nfet_g5v0d10v5 negative thermal noise, and dr_ud's level shifters have such switches;
their share was not separated. The figure is 16.8 to 19.2 uV rms over the corners.

Layout
------

dr_od and dr_bias are drawn by layout/dr_od.tcl and layout/dr_bias.tcl from the kit's device
generators; `make layout` writes build/gds. Every device's finger width, length and count sits in
the table at the top of its script. In dr_od the shunt row is two halves of fifty M1 fingers, each
with a dummy at either end, and M2's finger between them. In dr_bias the forty XMS5 copies are two
arrays of twenty fingers around the replica's own sink XMS1, XMP4R sits beside XMP4B, and every
net has its own m3 bar in the channel under each row. Figures below name the bench and corner, with
both blocks extracted (capacitance only) unless an entry says schematic.

* **Minimum m1 area on lower gate contacts.** The generator puts a gate contact at both ends of
  every finger with L from 0.26 to 0.4 um, and of single fingers, whose m1 (0.29 by 0.23 um) is
  under 0.083 um² when nothing joins it (MFS and M6 in dr_od). Both contact rows now get a strap.
* **Gate straps on the substrate ring (dr_bias LVS).** The straps were placed at the contact offset
  measured from the diffusion edge instead of the device centre, so the lower straps lay on the
  ring's m1 and IBIAS, TEST, ENB, VDD and VSS became one net. The offset is now taken from the
  centre.
* **m1 spacing at single-finger contacts.** With L = 0.15 a single finger's contacts are 0.44 um
  apart, and via pads 0.32 um wide across left 0.12 um. The vias in dr_bias carry their wider
  enclosure along the wire on both metals.
* **m3 area and MIM spacing.** A bar with one terminal was under 0.24 um², and the MIM layer sat
  within 1.34 um of the next capacitor's plate and of the VSS bar. Bars are at least 1 um long,
  capacitors are 1.6 um apart and the first bar is 1.6 um below them.
* **Device probe in od_block.** M1's idle current was read as @m.xod.xm1...[id], which an extracted
  netlist does not have. A bench copy of M1 (kit device, drain on the rail, gate buffered from node
  A) now gives i1q_ua from a series source; the figure agrees with the probe to 0.1 uA at tt.
* **Node A in dr_bias.** The node A switch XSWAS sat in the transistor row and the filter resistor
  in the resistor row, so node A ran on two bars and an m4 column, 61 fF. XSWAS now sits beside
  the resistor's end (2.6 fF).
* **Node A in dr_od.** The first floorplan took node A round the block on a 40 um m3 trunk (85 fF
  of wiring in all). With the pfet and nfet rows turned so their drains face the shunt row it was
  still 80 fF, because most of it is in the devices themselves: M4's drain and source strips couple
  28 fF on m1, MFS 9 fF, and the two M1 halves (gate poly over field and its strips) about 36 fF.
  M4 and MFS now carry m1 over the lower half of each drain and the upper half of each source, so
  node A no longer faces VDD on m1 (67 fF), at the cost of some li resistance in each finger.
* **od_shunt_40mv falls with extraction.** od_block gives 9.00 mA at tt, 6.68 at ss_hot and 8.16
  at ff_hot (extracted), against 9.80, 7.76 and 8.47 on the schematic. The capacitance at node A
  slows the stage in the 2 ns after the rail step. Open.
* **Peak cut falls with extraction.** The step bench (extracted) gives 70.7% at tt, 28.2% at
  ss_cold, 43.7% at ss_hot and 31.7% at ff_hot, against 34.9% at ss_cold and 53.0% at ff_hot on the
  schematic. A diagnostic run of the schematic with every multi-finger transistor of dr_od and
  dr_bias split into single fingers gave 49.3% at ff_hot and the same idle node A (0.569 V) as the
  extracted run, so the kit's binning of the nf instances accounts for about 4 points and the drawn
  capacitance for the rest. Open; the node A pole has to be budgeted with the drawn capacitance,
  and the multi-finger devices written as repeated fingers.
* **Wake cut falls with extraction.** The wake bench (extracted, ss_cold) gives 13.4% with READY
  at 70 ns, against 30.1% and 59 ns for the schematic split into single fingers (34.1% with its
  multi-finger instances in the README's schematic sign-off run). The enable disturbance rises from 2.0 to 4.5 mV, still under 5 mV.
  Open.
* **Floor device below L = 0.26.** With XMFS at L = 0.25 the generator gives each finger a single
  gate contact, and the drawn straps left four fingers' gates open (LVS). XMFS is L = 0.26, where
  every finger has contacts at both ends, as on M4.
* **Slow enable edges in the drawn bias.** ENN, ENI and P1B each carry about 100 fF of drawn wiring
  on top of the stage-1 switch gates, and the x1 inverters that drove them took about 6 ns to swing
  ENI at ss_cold (wake bench, extracted). The whole wake sequence started late, and VBP was still
  35 mV above its final value when the step came. With x4 inverters ENI swings in about 1 ns and
  VBP is 11 mV off at the step, but the wake cut at ss_cold is 26.9% on the extracted core, against
  27%, and the enable disturbs the rail by 6.0 mV there, when stage 1 ends and node A is released
  far from its settled value. Open.
* **Servo after an enable.** In bias_block with EN rising at 20 ns (schematic, tt), node A was at
  0.52 V and I1q at 9.4 uA 450 ns after the edge, and it came within 10 mV of its final value only
  about 2 us after the edge. The bench row therefore takes I1q with EN high from the operating
  point. The slow return is the servo's, and is open.

Current density of the shunt's straps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table takes M1's current through dr_od's drawn straps (layout/dr_od.tcl, cut counts read from
build/gds/dr_od.gds with KLayout) at a 20 mA ring-back peak and at 32 mA, the most that the stuck
power-up state held from VDD (powerup bench at ff_hot before the power-on detector, extracted
core). Each of
M1's 50 drain contacts has one via1 and two mcon cuts and an m2 stub 0.26 um wide to the VDD rail;
its 52 source contacts have the same to the VSS rail. Both rails are 4 um of m2, and the whole
current passes each rail at the pin end. The limits are the kit's DC averages at 90 C (standard
cell LEF); at 100 C they are lower.

====================  ==========  =============  ===============  ===============
Path                  Drawn       DC limit       20 mA peak       32 mA DC
====================  ==========  =============  ===============  ===============
Drain or source via1  1 cut       0.29 mA        0.40 mA          0.64 mA
Drain or source mcon  2 cuts      0.72 mA        0.40 mA          0.64 mA
m2 stub               0.26 um     0.73 mA        0.40 mA          0.64 mA
VDD and VSS rails     4 um m2     11.2 mA        20 mA            32 mA
====================  ==========  =============  ===============  ===============

* A 20 mA ring-back lasts about 4 ns a period and decays in about 21 ns, so its average over any
  microsecond is a small fraction of the DC limits. Its peak is within the m2 RMS limit
  (6.1 mA/um, 24.4 mA for a rail), and the via1 cuts carry 1.4 times the DC figure at the peak,
  for which the kit gives no RMS limit.
* At 32 mA DC every via1 carries 2.2 times its limit and each rail 2.9 times. The power-on
  detector removes that state, since the shunt is now clamped off until the wake has run. The
  drawing still needs two or more via1 cuts a contact and the rails strapped on m3 and m4, so that
  it carries the largest current that any fault of the bias could hold. That is the redrawn core's
  work.

Benches
-------

* **Parameters in .control.** ngspice does not expand {vdd} inside .control, so a measure with
  val={vdd/2} failed. Figures are computed with let from measured vectors.
* **Comparison in let.** `>` in a let expression is taken as an output redirect. The benches use
  gt and lt.
* **Simulation time.** The step bench took 2.8 minutes with the overshoot damper alone and
  6 minutes with the first undershoot damper (163 transistors), because device evaluation is most
  of the time. The record was shortened to 120 ns after the step, five decay times of the tank.

* **CI time.** A clean-clone CI run took 50 to 59 minutes on 8 cores, with the four testmode runs
  at 37 to 42 minutes each beside the rest. Device evaluation and matrix work are most of a run
  (one macro copy is about 900 kit devices, each with its own set of model bins). In scratch runs
  of the step deck at tt with one or two other runs beside it, the default solver at a 50 ps step
  limit took 141 s and KLU at 100 ps took 91 s, with peak_cut within 0.1 point. A testmode run at
  tt went from 31 to 19 minutes with KLU, with the same counts and margins. The wake bench keeps its
  50 ps limit, because at 100 ps its enable disturbance read 0.7 mV higher (10.6 against 9.9 mV at
  tt). Merging the undershoot damper's and step generator's unit arrays into multi-finger devices
  took the step run to 47 s (run alone), but the
  kit's corner shift of Vth takes the instance's total width, so narrow units read up to 11% apart
  at ss and the undershoot damper's idle at ss_cold moved from 83 to 131 uA. The units stay. A
  testmode run still takes far over the architecture's 5 minutes a run.
* **CI is bound by total CPU time.** In CI's run of 04f6ab2 the spec check took 1705 s on 8 cores,
  against about 13,500 s of simulation summed over its runs, so every core was busy to the end and
  only less simulation shortens it. The four testmode runs were 5,000 s of it, the ten wake sweep
  runs 2,000 s, the step bench's 24 runs 1,900 s and cmp_block's 24 runs 1,100 s. The offset ramp
  now has its own short bench, cmp_offset, which runs at tt and over the 20 samples, while
  cmp_block keeps the decision, current and kickback at the four corners and stops at 204 ns. The
  ramp runs at 80 uV/ns in place of 40, which reads every offset 0.13 mV higher (two samples,
  2.74 against 2.61 and 2.26 against 2.13 mV) and the sigma the same (1.28 mV, tt, 20 samples). A
  50 ps step limit in cmp_offset read 0.6 to 0.9 mV off, so it keeps 10 ps. The wake sweep's last
  delay, 40 ns, is the wake bench's own run, so it is read there (row wake_sweep_better_40) and the
  sweep runs four delays. The drawn blocks' configurations now run beside the macro's.
* **Same tree, 22.6 and 31.7 minutes.** Two clean-clone CI runs of the same circuits and benches
  (a471517 and ffe8d6c, which differ in comments only) took 1354 s and 1900 s, with each testmode
  run 16.5 to 18 minutes in the first and 23.5 to 24.5 in the second. The machine's speed varies
  that much, so the total needs a margin well under 30 minutes. The wake sweep's disabled copy
  does not depend on the delay, so the sweep is now one run a corner with four enabled copies
  against one disabled copy. Its figures match the eight separate runs within 0.04 mV (better_mv
  at tt: -2.580, 3.238, 8.467 and 8.718 mV at 0, 10, 20 and 30 ns, against -2.581, 3.216, 8.503
  and 8.682), and its two runs took 560 s each beside four testmode runs, against 1,700 to 2,000 s
  for the eight. The testmode bench now has a 100 ps step limit: a 250 ns deck at tt took 14,464
  timepoints and 54,235 iterations against 15,627 and 57,759 at 50 ps, and the four corners gave
  the same counts with margin_off_mv 5.148, 3.684, 4.187 and 5.041 mV at tt, ss_cold, ss_hot and
  ff_hot against 5.143, 3.685, 4.199 and 5.017 mV. CI on a clean clone of 7896da2 then took 1761 s
  (29.4 minutes), with 11,700 s of simulation and each testmode run 19 to 20.5 minutes. signoff
  starts the runs of the locked rows first, then the mismatch samples, then the project's own rows
  in their order, so the wake sweep's ss_cold run started at 1127 s and ended the spec check at
  1666 s, about 200 s after every other run. Its rows now come first among the project's own, so
  it starts right after the locked rows' runs and their samples. In CI on a clean clone of 406a6d9
  its runs started at 870 and 908 s and ended at 1459 and 1501 s, against 1586 s for the spec
  check; that run took 1685 s (28.1 minutes), with each testmode run 21 to 22 minutes.
* **A looser charge tolerance moves the count.** The latch nodes of the comparators hold
  femtocoulombs, so their truncation error sets the step through most of a testmode run. With
  chgtol = 1e-13 a 250 ns deck took 8,187 timepoints against 15,627, but the Icarus co-simulation
  then met rejected steps after it had moved on ("time reversal in Icarus Shim VPI", 9 to 30 a
  run), which voids a run. 5e-14 still gave 15 to 22 of them at ss_cold and ss_hot, and 3e-14 gave
  none but turned ss_hot's count_drop from 2 to 1, so a decision near VTH depends on it. The
  default stays.
* **Stopping the tester clock rings the rail.** Two clocked comparators cost three quarters of a
  testmode run (a 250 ns deck at tt: 15,600 timepoints and 290 s with CLK running, 5,100 and 67 s
  with CLK held low, and 15,800 and 269 s with only the sequencer's clock held, so the cost is the
  comparators and not the co-simulation). A tester program that
  stopped CLK while the sequencer waits cut a run from about 20 to 15 minutes, but the comparators'
  clock current then starts and stops as a step on the rail. Restarting the clock 3.5 ns before
  VTH was held set VTH 1.0 mV low (tt), and a restart 10 ns before a START raised the quiet rail
  from 0.7 to 2.3 mV peak to peak, so both count windows saw a ring that the product does not
  make. The clock runs through the whole program again. Gear integration (551 s against 475 s for
  330 ns) and trtol = 20 (no change) did not help either.

* **CI with the model, the sequencer's bench and its flow.** These add the model bench (74 to 104 s
  a corner on one core), model_fit (about 50 s a corner, and again under the planted dr_od fault),
  the flow (about 95 s on two threads) and the sequencer's bench (1 s). CI on a clean clone of
  fea563e with an empty HOME took 1201 s (20.0 minutes), with 1077 s in the spec check and 114 s in
  the faults check, on a machine with nothing else running. Earlier runs, without these benches,
  took 28 to 32 minutes, so the margin to 30 minutes depends on the machine's speed that day.

Power-up
--------

* **Stuck after a ramp with EN tied to VDD.** Both rails ramped from 0 in 1 us with EN tied to VDD
  through 1 kohm left node A at 1.52 V (ss_cold) to 1.61 V (ff_hot), with 19.1, 21.0, 27.6 and
  32.1 mA from both rails at ss_hot, ss_cold, tt and ff_hot, the same in all three supply orders
  (powerup bench, extracted core, the circuit of 9be69e6). Traced at tt on the schematic: EN rises with
  VDD, so ENN never leaves VSS and the delayed copies D1 to D3 never rise. No wake pulse runs, ENB
  falls as soon as the logic has a supply, and READY rises with VDD. VBN's pre-charge never runs,
  so VBN starts at 0 V and M3 sinks nothing, while VBP follows its replica and M4's idle current
  has only M2 to flow into. M2 lifts node A to 1.59 V, and M1 draws a hundred times M2's current.
  The servo sees AF at 1.59 V against VREF's 0.65 V and drives VBN up, but its slow output (a
  100 nA tail through 1:19 mirrors) slews VBN at only 25 mV/us at tt and 8 mV/us at ss_cold.
* **No second stable state in the servo.** An 80 us record of one copy (schematic) shows node A
  back at its settled 0.650 V about 40 us after the ramp at tt. At ss_cold node A is still at
  1.51 V after 80 us, with VBN at 0.66 V of its 0.97 V and still rising. The stuck state is a slew
  of the servo, not a second balance, but it lasts from 40 us to well over 80 us.
* **Fix: a power-on detector in the enable path.** dr_por passes EN to dr_bias and dr_ud as
  ENQ = EN and POK, where POK rises about 300 ns after VDD rises through the detector's trip. With
  EN tied high, ENQ then rises once VDD is valid, so the wake sequence runs. While POK is low, ENB
  holds node A at VSS, so the shunt draws nothing before the wake. The detector compares the
  voltage that a stack of two long nfet diodes needs to carry a copy of a 30 to 40 nA
  self-biased reference with VDD, and a boost current that is on only while POK is low gives the
  hysteresis. A current-starved ramp on about 50 fF of MIM times the wake. The por_block bench
  gives a rising trip of 1.19 to 1.40 V (ff_hot to ss_cold; worst of 20 mismatch samples at
  ss_cold 1.43 V), 69 to 96 mV of hysteresis, 288 to 585 ns from the trip to POK, POK held
  through a 20 ns dip 0.2 V under the falling trip, ENQ 0.14 to 0.24 ns behind EN and 0.09 to
  0.19 uA from VDD (schematic, four corners).
* **Detector locked by its own start-up.** A version whose start-up feed was switched by POK had
  a second operating point with the start-up half on, the delay capacitor held at 0.71 V and POK
  low, so a macro copy started from its operating point stayed disabled (powerup bench, tt). The
  feed is now switched by the delay capacitor itself, and every bench that starts from an
  operating point finds POK high.
* **Power-up after the fix.** The stuck state is gone in every supply order: 0.77 mA and node A
  2.5 mV from the settled copy at tt, 3 us after the last ramp (powerup bench, extracted core). At
  ss_cold, and at ss_hot and ff_hot with VDDIO up first, node A is still 22 to 178 mV off then,
  with up to 2.1 mA. The wake runs about 300 ns after the trip, and with a low trip (1.19 V at
  ff_hot) that is before a 1 us ramp has ended, so the pre-charge lands VBN 61 mV low (ff_hot,
  VDDIO first), and the servo's slow phase walks it in over about 4 us (node A within 1 mV 6 us
  into a 12 us record). This is the slow settle of the bias_startup row, and it stays open.
* **100 us ramp not finished.** `make powerup-slow` at tt (tree of 18aa107, run beside CI at low
  priority) did not finish within signoff's 30 minutes for one simulation, so it gave no figure.
  The other corners were not run. The 100 us ramp is open.
* **Sequencing windows inside the detector's delay.** The sequencing bench read its EN-low
  currents 200 to 250 ns after a 100 ns ramp, inside the detector's delay, and read 14 to 26 uA
  from VDD with VDDIO absent. Read after the delay, the same current is under 2 uA except at
  ff_hot (2.6 uA). The bench now raises EN at 800 ns and reads each window after the delay; the
  start-up bench raises EN at 800 ns for the same reason.

Short low pulses on EN
----------------------

* **A short EN low left the shunt on for tens of microseconds.** From the enabled state, EN low
  for 2, 8 and 16 ns gave 25.9, 27.5 and 27.5 mA from both rails 20 us later, with node A at
  1.55 to 1.59 V and READY high; 50 ns gave 0.76 mA (enable_pulse bench, tt, extracted core, tree
  of f4cdab6). XPDN emptied VBN within about 4 ns, but the wake pulses P1 and P2, and READY, were
  timed from D1 to D3, which charged from ENN through their resistors only while EN was low. After
  a short low they were still under the and2 threshold when EN rose, so no pre-charge ran, VBN
  stayed near 0 V, M3 sank nothing and M1 conducted fully until the servo's slow output lifted VBN
  at 10 to 25 mV/us. dr_ud's pre-charge, boost and fast phase were timed the same way, while its
  bleed gates went to VSS at once. Every earlier bench that raised EN started from an operating
  point with EN low, where D1 to D3 were full.
* **Fix: timing nodes set at once, bias released slowly.** When EN falls, a pulse as long as eight
  kit delay cells (dlygate4sd3_1) enables an einvn_8 on each of D1 to D3, whose input is ENI, so
  it drives them high. In dr_ud, a pulse of four delay cells turns on a pfet (w = 6) on each of its
  four delay nodes. Any low that reaches the blocks therefore ends with the whole wake sequence.
  XPDN is now w = 0.42, l = 4 and dr_ud's VBNU pull-down w = 0.42, l = 2, so a glitch too short to
  set the timing nodes leaves VBN and VBNU within a few mV. Node A is still clamped through ENB at
  once.
* **Reset switches held on made a lossy decap.** The first cut held pfets on the timing nodes on
  for the whole disabled state. Each timing capacitor then hung on the rail through about 1 kohm,
  near its own reactance at 120 MHz, which damped the disabled reference: its first ring-back fell
  by about 1 mV and the wake cut at ss_cold from 26.6 to 25.2% (wake bench, extracted core). A
  second cut hung the capacitors from VDD, which removed that loss, but then each wake draws about
  0.3 mA from the rail through the timing resistors, and it gave 6.8 mV of enable disturbance at
  ss_hot against 5.8 mV. The drivers are therefore on only for the pulse, and the capacitors stay
  on VSS.
* **Two delay cells were too short.** A pulse of two dlygate4sd3_1 lasted about 0.9 ns at ss_cold
  and left D1 at 0.95 V of 1.62 V through a w = 8 pfet. An 8 ns low then ran a shortened wake, and
  on the extracted core it left VBN 70 mV low and 6.9 mA flowing 3 us later (a 3 us copy of the
  enable_pulse deck, ss_cold, not kept). dr_ud now has four cells and w = 6 pfets. In dr_bias the
  tristate drivers below replaced the pfets, and their stacked pfets are weaker than one w = 8
  device, so the pulse there is eight cells long.
* **Reset pfets in the pfet row moved the wake's timing.** Three w = 8 pfets at the end of the pfet
  row made the block 9 um wider, so every shared bar grew, and the enable's disturbance at ss_hot
  rose from 5.8 to 6.3 to 6.6 mV over several placements, against 6.8 and 6.9 mV on the schematic
  before and after the change (wake bench, ss_hot). The tristate drivers sit in the row of kit
  cells, behind taps of their own, and the block keeps its width. Their output load lengthened
  stage 2 by about 0.5 ns, which moved the wake's last current kick onto the ring of the earlier
  ones at ss_hot, so XRD2 is 39 um rather than 40.
* **The wake rows are sensitive to the stage lengths.** With XRD2 at 39, 41 and 42 um the wake cut
  at ss_cold is 26.3, 26.2 and 27.1%, and the enable's disturbance at ss_hot 6.0, 6.9 and 7.0 mV
  (wake bench, extracted core). We kept 39 um, the timing nearest the earlier circuit's; 42 um
  meets the specification's 27% at ss_cold by 0.1 point at the cost of the disturbance.
* **Four copies ran out of memory.** The first enable_pulse deck held a macro copy for each low,
  about 3 GB in ngspice (each kit device with mismatch terms carries its own model). In CI's
  clean-clone run of a36cf7f the kernel ended its tt run and the powerup run at ff_hot beside the
  other benches, so neither printed a figure. The deck now runs the four lows on one copy, 20.1 us
  apart, each read 19.5 to 20 us after it, and prints the current just before each low, so the
  state that each one starts from is on record. It takes about 0.9 GB.
* **The reset pulse cost the wake rows a little.** The drivers load D1 to D3 and ENI, and the
  delay cells switch as EN rises, so the wake's stages moved by a few tenths of a ns. On the tree
  of 176a24c the wake bench gave 26.3% at ss_cold (26.6% before) and 10.1, 6.0, 6.0 and 15.3 mV of
  enable disturbance at tt, ss_cold, ss_hot and ff_hot (9.9, 6.0, 5.8 and 15.1 mV before, tree of
  f4cdab6). Each block's supply current on a debug copy of the wake deck (not kept) shows where
  each peak comes from. At tt the undershoot damper sources about 1.8 mA into the rail for a few
  ns after its source device wakes, because VBPU is still falling. At ss_hot the damper's second
  kick, when its pre-charge ends, lands with the end of stage 2. At ff_hot node A overshoots when
  it is released (0.79 V, against 0.37 V at 60 ns) and the shunt draws 3 to 4.4 mA until stage 2
  ends. When stage 2 ends, VBPB swings to the rail, VBPR jumps about 80 mV and VBP rises about
  20 mV over the next few ns, which ends the overshoot.
* **Retune.** Changes from that tree, wake bench at the four corners (extracted core), given as
  cut at ss_cold; disturbance at tt, ss_cold, ss_hot and ff_hot:

  - dr_ud's pre-charge resistor at 65 and 69 um rather than 67: 27.1%; 10.1, 5.9, 6.5, 15.4 mV, and
    25.0%; 10.1, 6.0, 5.3, 15.3 mV.
  - XRD2 at 37 um: 25.3%; 10.1, 6.0, 4.2, 16.0 mV.
  - XRD1 at 23 um: 26.9%; 10.3, 6.6, 6.3, 15.8 mV.
  - dr_ud's boost resistor at 25.5, 28.5 and 30 um rather than 27: 26.0%; 10.2, 7.8, 6.5, 15.5 mV,
    and 26.6%; 9.3, 4.2, 5.5, 15.5 mV, and 26.9%; 8.0, 3.2, 5.3, 16.1 mV.
  - XMN3C at 9.5 and 10.5 um rather than 10: 24.5%; 10.1, 6.0, 6.0, 15.8 mV, and 25.9%; 10.1,
    6.0, 6.0, 17.9 mV.
  - The drivers' inputs on VSS rather than ENI, which takes their load off ENI: 26.7%; 10.1, 6.0,
    6.3, 15.3 mV. Not kept: READY came 2 ns later at tt (43.0 against 40.9 ns), which fits
    leakage into the timing nodes, as only one off pfet then stands between each node and VDD.
  - Every timing resistor shortened by the drivers' load, to give back the earlier stage times:
    25.4%; 10.1, 6.2, 5.8, 15.2 mV. XRD1 at 21.4 and XRD2 at 38.5 um alone: 25.2%; 10.2, 5.8,
    5.4, 15.1 mV.

  XRD1 at 23.5 um, XRD2 at 35 um and the pre-charge resistor at 64 um give 28.2% at ss_cold, which
  meets the specification's 27%, with 9.4, 4.9, 4.2 and 16.2 mV; XRD1 at 23.5, XRD2 at 36 and the
  pre-charge resistor at 64 um give 28.7% with 9.4, 4.9, 4.9 and 16.8 mV (both with the boost
  resistor at 28.5 um). They are not kept, because the enable's disturbance at ff_hot would be 1.1
  to 1.7 mV worse.

  The boost resistor at 28.5 um wakes the damper's source device later, with VBPU nearer its final
  value: at tt its kick starts about 0.5 ns later and peaks at 1.65 mA rather than 1.83 mA (debug
  copy of the wake deck). XRD1 at 22.5 um lifts the cut. That pair is kept. None of about
  twenty-five further combinations of the same resistors (XRD1 20.5 to 23.5, XRD2 35 to 40, the
  pre-charge resistor 60 to 67, the boost resistor 26.6 to 29, the settling resistor 95 to 105
  and the boost feed 8.0 to 8.8 um) came down at ff_hot to the 15.10 mV of the tree before the
  reset pulse (wake bench, f4cdab6). The lowest were the two above with stages 1 and 2 earlier,
  15.13 and 15.18 mV, where the cut at ss_cold falls to about 25%. The stage times move the
  ff_hot peak by tenths; its size comes from node A's overshoot at release, the landing error of
  the bias_startup row.
* **After the fix.** Both rails draw 0.760, 0.665, 0.737 and 0.865 mA 20 us after each of the
  four lows at tt, ss_cold, ss_hot and ff_hot, within 2 uA of their current before the pulse
  (enable_pulse bench, extracted core, tree of 22fe571). On the same tree the wake bench gives
  26.8% at ss_cold and 9.3, 4.4, 5.7 and 15.4 mV of enable disturbance at tt, ss_cold, ss_hot and
  ff_hot, so the cut and three of the four corners are better than before the reset pulse, and
  ff_hot is 0.3 mV worse. READY's order in the start-up bench (133 to 268 ns before node A
  settles) is as it was. In CI's clean-clone run of 4deb9a8, the same circuit, the step cut
  at ff_hot is 33.0%, the quiescent current at tt 0.761 mA, the leakage at ff_hot 1.59 uA, the OD
  and UD loop margins 58.5 to 60.7 and 53.2 to 60.8 degrees, and the test-mode drop 7, 6 and 6 at
  tt, ss_cold and ff_hot (no value at ss_hot, as before), as they were before the retune.

Stability and start-up
----------------------

* **Double injection at a supply pin reads zero.** A damper meets the rail at a one-port, so the two
  injections of Middlebrook's method give a return ratio of exactly zero there, whatever the
  circuit. The stab bench reads the damper loops as the impedance ratio Z_rail·Y_damper from the
  voltage injection alone, and the servo loop, which breaks at M3's gate, from both injections.
* **Peak point needs the slow loops held.** An AC analysis linearises at a DC point, where the VBP
  filter and the servo cancel any rail offset. The peak-current point therefore gets a second OD on
  its own bench rail, 40 mV above the idle rail, with its bias pins held at the idle values of the
  same run, as they are through a ring. The undershoot damper's filter and servo are inside dr_ud,
  so its peak point is not built. Its idle loop gain stays under 1 at every frequency (ud_pm_deg
  prints 180), which is the case where its margin is least informative.
* **Margins found.** The OD loop has 72 to 87 degrees at idle and 60 to 63 degrees at the peak point,
  crossing near 130 and 220 to 255 MHz; the servo has 74 to 78 degrees near 170 to 350 kHz (stab
  bench, schematic, all four corners). The idle pole of node A was feared near 20 MHz, but the loop
  crosses at the tank's resonance, where the rail is resistive, so the lag of node A costs less
  phase than a single-pole estimate gives.
* **Start-up misses 40 ns.** M2 idles near 0.7 uA, so node A moves about 470 mV for each mV of VBP
  and about 200 mV for each mV of VBN. A settle within 10 mV needs VBP within about 20 uV and VBN
  within about 50 uV, which no pre-charge copy lands, and the VBP filter needs hundreds of ns to
  settle after any landing error. The servo cannot finish the job in the pulse either, because a
  loop fast enough to settle 40 mV to 50 uV in 40 ns would cross above node A's idle pole. The
  attempts (startup bench, tt, schematic):

  - The 1.5 pF hold with the pre-charge of the first circuit: node A sits on the floor, 118 mV low,
    300 ns after EN. VBN lands 38 mV high, 6.5 mV from the copy and 13 mV from the charge that the
    unbalanced low-Vt transmission gate injects when stage 1 ends.
  - A 5 pF hold with a stronger pre-charge: VBP lands within 15 mV of its replica, but the VBN copy,
    whose gate is the 40x replica, lands 90 mV low while that replica carries the hold's charge, and
    node A stays above 0.9 V.
  - A balanced transmission gate (both halves 16 um by 0.35 um), the 3 pF hold with its scaled
    pre-charge, and the 40x replica as forty unit copies: VBN lands within 3 mV and node A is at
    its settled value 20 ns after EN, but VBP lands 8.6 mV above its replica and drifts back, so
    node A leaves again, falls onto the floor and is still 30 mV off 300 ns after EN. These changes
    were kept, because they bring the wake cut at ss_cold to 43.8% and the enable's disturbance to
    2.2 to 2.5 mV (wake bench, schematic).

  The way out is a lower K = gm4/gm2, nearer the 25 to 60 of the plan, with M2 at several uA. That
  also raises node A's idle pole, but the shunt's large-signal current then has to come from M4,
  within the idle budget. It is not done here, so bias_startup stays on the pending list.

Crossings
---------

`make -j4 crossings` runs each block's shortest bench at four corners that the signed-off ones
miss: ss at 0 C with VDD 1.98 V and VDDIO 3.0 V, ff at 100 C with VDD 1.62 V and VDDIO 3.6 V, and
the passives crossed against the transistors (ss with low resistors and capacitors at 100 C and
1.62 V, ff with high ones at 0 C and 1.98 V). The table is from one run of all twenty on the tree
of 25252d3, with every block as its schematic (signoff/crossings/crossings.toml has no layouts).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss, 0 C, 1.98 V
     - ff, 100 C, 1.62 V
     - ss, passives low
     - ff, passives high
   * - OD shunt at +40 mV (od_block), at least 8 mA
     - 12.67 mA
     - 7.89 mA
     - 8.15 mA
     - 13.22 mA
   * - I1q (od_block), 150 to 200 uA
     - 174.5 uA
     - 153.3 uA
     - 134.9 uA
     - 180.7 uA
   * - UD source at -40 mV (ud_block), at least 2 mA
     - 2.04 mA
     - 1.31 mA
     - 1.28 mA
     - 1.96 mA
   * - UD idle (ud_block), 30 to 450 uA
     - 90 uA
     - 276 uA
     - 258 uA
     - 93 uA
   * - Step full scale (step_block), 18.375 to 19.125 mA
     - 19.11 mA
     - 18.71 mA
     - 18.70 mA
     - 19.05 mA
   * - Step rise / fall (step_block), 0.5 to 1.5 ns
     - 0.54 / 0.53 ns
     - 0.66 / 0.95 ns
     - 0.67 / 0.99 ns
     - 0.53 / 0.51 ns
   * - Comparator decision at 5 mV (cmp_block), at most 0.8 ns
     - 0.50 ns
     - 0.56 ns
     - 0.77 ns
     - 0.37 ns
   * - OD / UD / servo margin (stab), at least 45 deg
     - 59.1 / 180 / 71.9
     - 65.8 / 180 / 77.4
     - 60.9 / 180 / 77.0
     - 64.4 / 180 / 72.2

Every block works at every crossing. Three figures miss their budget: the shunt current at ff,
100 C and 1.62 V (7.89 mA, as the ss_hot corner does on the extracted core), I1q with the passives
low at ss (134.9 uA, as bias_i1q does at ff_hot), and the undershoot damper's source current at
three crossings, as at the signed-off corners. They are listed on signoff/pending under crossings.
