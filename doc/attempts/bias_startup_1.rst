Bias start-up, attempt 1: the first circuit's pre-charge
========================================================

Row: bias_startup, node A within 10 mV of its settled value at most 40 ns after EN.

What was changed
   Nothing beyond the first circuit: the VBP filter held on 1.5 pF, a VBP pre-charge replica, and
   a VBN copy (M4 and M3 at 1/2) switched onto VBN through a low-Vt transmission gate in stage 1.

Run
   startup bench, tt, schematic (dr_od and dr_bias not yet drawn).

Figure
   Node A sits on the floor, 118 mV below the settled copy, 300 ns after EN, so it is outside
   10 mV for the whole 300 ns record. VBN lands 38 mV high: 6.5 mV of it is the copy's error, and
   13 mV is the charge that the unbalanced transmission gate (4 um nfet against a 16 um pfet)
   injects when stage 1 ends.

Why it fell short
   With M2 near 0.7 uA, node A moves about 470 mV for each mV of VBP and about 200 mV for each mV
   of VBN. A VBN landing tens of mV off puts node A hundreds of mV off, and the servo's slow phase
   (near 400 kHz) needs microseconds to remove it.
