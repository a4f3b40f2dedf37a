.subckt dr_ud VDDIO VDD VSS EN VBPU VBNU

* SENSE REPLICA AND FILTER
Xreplica VBPU VBPU VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one unit, so the sense runs at 17 x 10 uA
Xrfilter VBPU vgate VSS sky130_fd_pr__res_high_po_0p35 l=27.5 ; 26 kohm against 2 pF and the sense gates, 2.6 MHz at typical
Xcfilter vgate VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; large against the sense gates, which couple to the rail

* PRE-CHARGE
* The filter sees only the 10 uA bias, so for about 45 ns after EN rises the copies pull
* VBPU and the switch bypasses most of the filter resistor. The mirror gate stays pulled up
* for the pulse, so the source device wakes only once the sense gate has settled.
Xprereplica0 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; ten diode copies and ten sinks slew the filter in the pulse
Xpresink0 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica1 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink1 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica2 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink2 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica3 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink3 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica4 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink4 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica5 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink5 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica6 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink6 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica7 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink7 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica8 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink8 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica9 VBPU VBPU prechargesupply VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink9 VBPU VBNU prechargesink VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresupply prechargesupply prechargeb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide, so the copies share the replica source voltage
Xpresinkswitch prechargesink precharge VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrpre VBPU prechargeres VSS sky130_fd_pr__res_high_po_0p69 l=1.0 ; with the switch and the copies, a pre-charge corner near 30 MHz
Xprecharge vgate prechargeb prechargeres VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xprechargen vgate precharge prechargeres VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SENSE
Xsense0 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=0.25 keeps DIBL small as the fold node moves
Xsense1 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense2 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense3 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense4 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense5 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense6 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense7 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense8 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense9 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense10 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense11 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense12 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense13 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense14 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense15 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsense16 fold vgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BLEED
Xbleedref VBNU VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate area kept small, VBNU charges from 10 uA
Xbleed0 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed1 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed2 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed3 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed4 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed5 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed6 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed7 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed8 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed9 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed10 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed11 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed12 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed13 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed14 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed15 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleedtrim fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=1.0 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 ; sets the diode idle near 2 uA

* FOLD
* The cascode gate sits on VDD, so the fold node follows the rail and the sense pfet keeps
* its drain voltage through a dip.
Xcascode mirror VDD fold VSS sky130_fd_pr__nfet_g5v0d10v5 w=20.0 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide, so its Vgs moves little over the swing

* MIRROR AND SOURCE DEVICE
Xdiode mirror mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; one source unit, N = 80
Xsource0 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 80 units make 100 um
Xsource1 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource2 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource3 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource4 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource5 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource6 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource7 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource8 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource9 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource10 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource11 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource12 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource13 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource14 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource15 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource16 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource17 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource18 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource19 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource20 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource21 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource22 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource23 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource24 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource25 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource26 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource27 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource28 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource29 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource30 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource31 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource32 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource33 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource34 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource35 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource36 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource37 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource38 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource39 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource40 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource41 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource42 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource43 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource44 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource45 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource46 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource47 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource48 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource49 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource50 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource51 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource52 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource53 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource54 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource55 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource56 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource57 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource58 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource59 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource60 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource61 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource62 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource63 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource64 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource65 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource66 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource67 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource68 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource69 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource70 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource71 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource72 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource73 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource74 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource75 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource76 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource77 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource78 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xsource79 VDD mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpullup mirror gateon well well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the mirror gate against the cascode current

* WELL SWITCH
Xwellio well VDD VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries the pull-up current while disabled
Xwellcore well VDDIO VDD well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFTER
* The shifter runs from VDDIO, so the pull-up stays on whenever VDDIO is absent. With VDD
* absent both inputs are low and the weak default pull-down decides the latch.
Xshiftn gateonb on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshiftnb gateon onb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshiftp gateonb gateon VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xshiftpb gateon gateonb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdefault gateon VDDIO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, leaves the gate pulled up while VDD is absent

* ENABLE AND PRE-CHARGE PULSE
Xenbuf EN VSS VSS VDD VDD enable sky130_fd_sc_hd__buf_1
Xdelayin enable VSS VSS VDD VDD delayb sky130_fd_sc_hd__inv_1
Xrdelay delayb delayrc VSS sky130_fd_pr__res_high_po_0p35 l=160
Xcdelay delayrc VSS sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0
Xdelayout delayrc VSS VSS VDD VDD delayed sky130_fd_sc_hd__inv_1
Xdelayoutb delayed VSS VSS VDD VDD delayedb sky130_fd_sc_hd__inv_1
Xonb enable delayed VSS VSS VDD VDD onb sky130_fd_sc_hd__nand2_1
Xon onb VSS VSS VDD VDD on sky130_fd_sc_hd__inv_1
Xpre enable delayedb VSS VSS VDD VDD prechargeb sky130_fd_sc_hd__nand2_1
Xpreinv prechargeb VSS VSS VDD VDD precharge sky130_fd_sc_hd__inv_1

* WIRE LOADS
Cwire_mirror mirror VSS 10f
Cwire_fold fold VSS 10f
Cwire_vgate vgate VSS 5f
.ends
