* dipless-rail top level: wiring of the five blocks, included by the benches and never listed as a cell
.subckt dipless_rail VDD VDDIO VSS EN TEST IBIAS CLK VTH STEP3 STEP2 STEP1 STEP0 READY CMP0 CMP1 SENSE

* POWER-ON DETECTOR
* The damper's enable waits about 300 ns after VDD rises through the detector's trip, so the wake
* sequence runs once VDD is valid even with EN tied high, and a brown-out clears it.
xpor VDD VSS EN enq dr_por

* BIAS AND DAMPERS
xbias VDD VDDIO VSS IBIAS enq TEST vbp vbn enb asense vbpu vbnu ibstep READY vfloor dr_bias
xod VDD VSS vbp vbn enb asense vfloor dr_od
xud VDDIO VDD VSS enq vbpu vbnu dr_ud

* TEST MODE
xstep VDD VSS ibstep STEP3 STEP2 STEP1 STEP0 dr_step
xcmp0 VDD VSS CLK VDD VTH CMP0 TEST dr_cmp
xclkb CLK VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_2
xcmp1 VDD VSS clkb VDD VTH CMP1 TEST dr_cmp

* RAIL SENSE
* The tester reads the die rail here to set VTH, because the board side of the package sits
* 12 mV higher with the step on. A tester input is high impedance, so the 10 kohm carries nothing.
xsense VDD SENSE VSS sky130_fd_pr__res_high_po_0p35 l=10.5

* WIRE LOADS
Cwire_enq enq VSS 20f
Cwire_ibstep ibstep VSS 20f
Cwire_vbpu vbpu VSS 20f
Cwire_vbnu vbnu VSS 20f
Cwire_clkb clkb VSS 10f
Cwire_vth VTH VSS 10f
.ends
