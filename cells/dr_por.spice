.subckt dr_por VDD VSS EN ENQ

* REFERENCE CURRENT
* Self-biased mirror with a 2:1 pair and about 1 Mohm of degeneration: a few tens of nA at every
* corner, so the whole detector stays near 0.1 uA. Long devices keep the mirror ratios through VDD.
Xleft bias mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
Xright mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
Xdiode bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xratio mirror bias degen VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2
Xdegen degen VSS VSS sky130_fd_pr__res_high_po_0p35 l=1075.0 ; sets the current, nUT ln 2 over R

* START-UP
* While the delay capacitor is low, a weak feed lifts KICK, which pulls the mirror gate down until
* the reference carries current and its diode takes KICK back to VSS. KICK also clears the delay
* capacitor and POK, so a collapse restarts the whole sequence.
Xstartswitch kickfeed ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstartp kick VSS kickfeed VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstartn kick bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkick mirror kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIODE STACK
* Two long nfet diodes carry a copy of the reference, so the stack needs two thresholds and the
* feed's headroom before its current flows; that voltage is the trip, highest at ss_cold.
Xfeed stacktop mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
Xpreset stacktop POK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the stack up while POK is low
Xupper stacktop stacktop stackmid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlower stackmid stackmid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1

* CURRENT COMPARATOR
* SENSE falls once twice the stack current beats the source. While POK is low the boost adds about
* 0.6 of the source, which raises the trip; once POK is high it is off, and that is the hysteresis.
Xsource sense mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
Xboostswitch boost POK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboost sense mirror boost VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xsink sense stackmid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2

* SCHMITT TRIGGER
* minimum devices; the feedback pair keeps VALID from chattering on the slow SENSE edge
Xsensep1 sensep sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsensep2 valid sense sensep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsensepf sensep valid VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsensen1 sensen sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsensen2 valid sense sensen VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsensenf sensen valid VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvalid valid VSS VSS VDD VDD invalid sky130_fd_sc_hd__inv_1

* WAKE DELAY
* Four reference units charge about 50 fF of MIM from VALID's rise, and a second Schmitt trigger
* turns the crossing into POK about 300 ns after the trip (290 to 590 ns over the corners).
* VALID's fall clears the capacitor at once through a wide nfet, so a dip longer than the filter
* restarts the delay, while a 20 ns dip is held by WAITING's capacitor and its weak lift.
Xchargeswitch chargesource invalid VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcharge ramp mirror chargesource VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
Xclear ramp invalid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreset ramp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
Xwaitp waiting ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwaithold waiting VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; the filter on a short dip
Xwaitlift1 waitlift POK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwaitlift2 waiting VSS waitlift VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xwaitn waiting ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpokp1 pokp waiting VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpokp2 POK waiting pokp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpokpf pokp POK VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpokn1 pokn waiting VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpokn2 POK waiting pokn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpoknf pokn POK VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpokclamp POK kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* x4, so ENQ drives dr_bias's inv_4 and dr_ud within 0.25 ns of EN
Xgate EN POK VSS VSS VDD VDD ENQ sky130_fd_sc_hd__and2_4
.ends
