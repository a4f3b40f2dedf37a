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
* NMOS input at VDD common mode moved VTH by tens of mV. TEST gates the tail, so the pair draws
* nothing outside test mode.
* The drop across each load is the tail current times RL/2, and the tail current is PS/RT, so the
* drop is PS*RL/(2*RT). With RT near RL it stays under the pair's Vgs less Vdsat at every corner
* (0.38 V at ss_cold to 0.55 V at ff_hot), and the gain holds 5 to 6.5. With RT at 0.6 RL the pair
* sat in triode at ff_hot with a gain of 0.4.
* Wide loads, because the load match sets half of the preamplifier's offset.
XPIP PAN INP PS VSS sky130_fd_pr__nfet_01v8 w=64.0 l=1.25 ad=9.28 as=9.28 pd=66.32 ps=66.32 nf=8
XPIN PAP INNF PS VSS sky130_fd_pr__nfet_01v8 w=64.0 l=1.25 ad=9.28 as=9.28 pd=66.32 ps=66.32 nf=8
XRLP VDD PAP VSS sky130_fd_pr__res_high_po w=4 l=56
XRLN VDD PAN VSS sky130_fd_pr__res_high_po w=4 l=56
XRT PS PE VSS sky130_fd_pr__res_high_po w=4 l=54
XPE PE TEST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STRONGARM
* TAIL has its own reset device so that every evaluation starts from the same charge state.
* The latch pairs, not the input pair, set most of the StrongARM's offset, which the preamplifier
* divides by its gain. They are as large as the 0.8 ns decision at ss_hot allows, and the double
* tail buys back the speed that the larger input pair costs.
XTAIL TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=4
XINP DP PAP TAIL VSS sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2
XINN DN PAN TAIL VSS sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2
XLNP OUTN OUTP DP VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNN OUTP OUTN DN VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLPP OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLPN OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
