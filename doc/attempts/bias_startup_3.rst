Bias start-up, attempt 3: balanced switches and a pre-charge scaled to the hold
===============================================================================

Row: bias_startup, node A within 10 mV of its settled value at most 40 ns after EN.

What was changed
   The VBN transmission gate's halves were balanced (both 16 um by 0.35 um, low-Vt), the VBP hold
   set at 3 pF with its stage-1 and stage-2 paths scaled to it, and the 40x pre-charge replica
   built as forty unit copies of the filter's replica, so that the kit bins them alike.

Run
   startup bench, tt, schematic; then CI's clean-clone run of fea563e at every corner, with dr_od
   and dr_bias extracted.

Figure
   VBN lands within 3 mV and node A is at its settled value 20 ns after EN (schematic), but VBP
   lands 8.6 mV above its replica and drifts back through the filter, so node A leaves again, falls
   onto the floor and is still 30 mV off 300 ns after EN. With the core extracted the row reads
   278 ns at tt and 300 ns at ss_cold, ss_hot and ff_hot (the whole record).

Why it fell short
   A settle within 10 mV needs VBP within about 20 uV of its final value and VBN within about 50 uV.
   No pre-charge copy lands that close, and the VBP filter needs hundreds of ns to settle after any
   landing error. A servo fast enough to settle 40 mV to 50 uV in 40 ns would cross above node A's
   idle pole. The changes were kept because they brought the wake cut at ss_cold to 43.8% and the
   enable's rail disturbance to 2.2 to 2.5 mV (wake bench, schematic). The way out is a lower
   K = gm4/gm2 with M2 at several uA, which raises node A's idle pole but asks the shunt's
   large-signal current of M4 within the idle budget; that is a redesign of the core.
