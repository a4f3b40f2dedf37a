Bias start-up, attempt 2: a larger VBP hold with a stronger pre-charge
======================================================================

Row: bias_startup, node A within 10 mV of its settled value at most 40 ns after EN.

What was changed
   The VBP filter's hold went from 1.5 pF to 5 pF, so that M4's gate-source capacitance couples
   less of a rail step onto VBP, with a 400 uA pre-charge replica and a 5 kohm stage-2 path to
   charge it.

Run
   startup bench, tt, schematic.

Figure
   VBP lands within 15 mV of its replica, but the VBN copy, whose gate is the 40x replica, lands
   90 mV low while that replica carries the hold's charge, and node A stays above 0.9 V, hundreds
   of mV from its settled 0.65 V, through the 300 ns record.

Why it fell short
   The same pre-charge node sets both VBP and the VBN copy's gate, so charging a larger hold quickly
   pulls the VBN copy off. The wake also got worse: the wake cut at ss_cold fell to 13.7% with a
   3 pF hold on this pre-charge (wake bench, schematic).
