.subckt dr_cmp VDD VSS CLK INP INN OUT TEST

* CLOCK GATE AND BUFFER
* TEST gates the clock, so outside test mode the StrongARM rests in reset. A stopped clock could
* otherwise leave it evaluating with equal inputs, which draws about 200 uA while it stays balanced.
XCK1PA CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK1PB CLKB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK1NA CLKB CLK CK1S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK1NB CK1S TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK2P CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=2
XCK2N CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THRESHOLD FILTER
* About 5 pF on the threshold keeps the kickback at the sampling instant under 1 mV with the
* tester's 1 kohm. A smaller capacitor moves the threshold (0.2 pF gave 12 mV of ripple).
XRF INN INNF VSS sky130_fd_pr__res_high_po_0p35 l=0.5
XCF INNF VSS sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0

* PREAMPLIFIER
* The static pair isolates the threshold from the StrongARM's channel charge, which on a bare
* NMOS input at VDD common mode moved VTH by tens of mV. Loads are poly so that their match
* adds little. TEST gates the tail, so the pair draws nothing outside test mode.
XPIP PAN INP PS VSS sky130_fd_pr__nfet_01v8 w=40.0 l=1.0 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=4
XPIN PAP INNF PS VSS sky130_fd_pr__nfet_01v8 w=40.0 l=1.0 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=4
XRLP VDD PAP VSS sky130_fd_pr__res_high_po w=1 l=60.0
XRLN VDD PAN VSS sky130_fd_pr__res_high_po w=1 l=60.0
XRT PS PE VSS sky130_fd_pr__res_high_po w=1 l=38.0
XPE PE TEST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STRONGARM
* TAIL has its own reset device so that every evaluation starts from the same charge state.
XTAIL TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=2
XINP DP PAP TAIL VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
XINN DN PAN TAIL VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
XLNP OUTN OUTP DP VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNN OUTP OUTN DN VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPP OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPN OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSP OUTP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSN OUTN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDP DP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDN DN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTL TAIL CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT INVERTERS
* The latch loads OUTP and OUTN through equal inverters. Driving the NOR gates directly gave a
* state-dependent load and about 8 mV of hysteresis.
XSETP SET OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSETN SET OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETP RESET OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRESETN RESET OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* Outside test mode TESTB clears Q. Left alone, a latch whose inputs both rest low can settle
* balanced in the operating point and draw about 130 uA in simulation.
XTBP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTBN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQPT QT TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQPA QM RESET QT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQPB Q QB QM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQNT Q TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQNA Q RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQNB Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQBPA QBM SET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBPB QB Q QBM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBNA QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQBNB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFER
* two stages, so the latch sees one small gate and OUT drives a flop input and its wire
XOB1P QI Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOB1N QI Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOB2P OUT QI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOB2N OUT QI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dr_cmp
