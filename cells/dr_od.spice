.subckt dr_od VDD VSS VBP VBN ENB ASENSE VFL

* SENSE STAGE
* 14 fingers of 10 um, L 0.25 to keep the drain conductance at node A below the mirror's gm
XM4 ASENSE VBP VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=14 ad=20.3 as=22.33 pd=156.24 ps=170.99
* long sink so that its output conductance does not load node A
XM3 ASENSE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35

* MIRROR AND SHUNT
* M2 is one finger of the M1 array, 100 to 1 in geometry; the drain-induced barrier lowering of the
* 0.15 um fingers raises the idle ratio to about 390, which the servo absorbs through its reference.
XM2 ASENSE ASENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM1 VDD ASENSE VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=100 ad=10.875 as=11.0925 pd=104 ps=105.5

* FLOOR
* Flipped follower. XMFC idles near 0.13 uA against the always-on XMFL, so XMFS stays off at idle
* and node A keeps its gain. When the leading dip starves M4, FG falls and XMFS sources M3's excess.
* FG returns over a few ns, which lifts node A into the ring-back and turns the shunt on early.
* Long channel keeps the drain-induced barrier lowering from moving the trip point. Width 1.0 balances
* how fast FG falls at ff_hot against how long it stays low at ss_cold.
XMFC FG VFL ASENSE VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a few uA at every corner, and FG sits at VDD while VFL is low
XMFL FG VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* It must source M3's excess, about 250 uA at ss_cold when the dip starves M4, with its gate no lower
* than node A; at half the width it ran out of current there and node A fell to 0.11 V. L 0.26 gives
* that current for less gate load on FG than L 0.35 and still leaks only nA at ff_hot. Below 0.26
* the generator gives each finger one gate contact, which the drawn straps do not reach.
XMFS ASENSE FG VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.26 nf=16 ad=11.6 as=13.05 pd=85.8 ps=96.53

* DISABLE CLAMP
* minimum size; it only holds node A at VSS against leakage while ENB is high
XM6 ASENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
