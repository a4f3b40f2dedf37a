.subckt dr_ud VDDIO VDD VSS EN VBPU VBNU

* SENSE REPLICA AND FILTER
* The filter resistor is open through the pre-charge and the servo's fast phase, so the kick
* that VBPU takes when the copies switch off never reaches the held sense gate. While EN is low it
* is closed, so the sense gate follows VBPU to VDD and the sense array is off.
Xreplica VBPU VBPU VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one unit, so the sense runs at 17 x 10 uA
Xfilterswitchn VBPU filtered filterend VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfilterswitchp VBPU filteredb filterend VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrfilter filterend vgate VSS sky130_fd_pr__res_high_po_0p35 l=27.5 ; 26 kohm against 2 pF and the sense gates, 2.6 MHz at typical

* From about 10 ns after the copies switch off until the fast phase ends, a 3 kohm path lets the
* sense gate settle on VBPU within a few tens of ns, so the servo's fast phase trims against the
* sense current that the filter will hold.
Xsettlen VBPU settling settleend VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsettlep VBPU settlingb settleend VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsettle settleend vgate VSS sky130_fd_pr__res_high_po_0p35 l=2
Xcfilter vgate VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; large against the sense gates, which couple to the rail

* PRE-CHARGE
* The filter sees only the 10 uA bias, so for about 20 ns after EN rises thirty diode copies
* and thirty-four sinks hold VBPU with about 300 uA and a transmission gate shorts the filter
* resistor. The four extra sinks make up for the servo's share of the VBNU diode current (about
* 12%), so each copy carries what the replica carries afterwards.
* The copies are switched at their gates, because switching a drain or a source couples a step
* into VBNU. Every gate switch here is a low-Vt transmission gate, because a regular-Vt one
* passes 0.9 V from a 1.62 V gate at ss_cold only about 50 mV short. The mirror gate stays pulled up for the pulse, so the source device wakes only once
* the sense gate has settled.
Xprereplica0 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink0 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica1 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink1 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica2 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink2 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica3 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink3 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica4 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink4 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica5 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink5 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica6 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink6 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica7 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink7 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica8 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink8 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica9 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink9 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica10 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink10 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica11 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink11 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica12 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink12 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica13 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink13 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica14 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink14 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica15 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink15 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica16 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink16 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica17 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink17 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica18 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink18 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica19 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink19 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica20 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink20 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica21 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink21 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica22 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink22 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica23 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink23 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica24 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink24 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica25 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink25 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica26 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink26 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica27 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink27 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica28 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink28 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprereplica29 VBPU replicagate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpresink29 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresink30 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresink31 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresink32 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresink33 VBPU sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreplicaswitch replicagate copieson VBPU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreplicaswitchp replicagate copiesoff VBPU VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplicaoff replicagate copieson VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsinkswitch sinkgate copieson VBNU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsinkswitchp sinkgate copiesoff VBNU VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkoff sinkgate copiesoff VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge vgate prechargeb VBPU VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xprechargen vgate precharge VBPU VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBNU BOOST
* The bias block's 10 uA alone takes about 40 ns to lift the bleed gates. For the first 8 ns
* a resistor feeds about 90 uA into nine more diode units, so VBNU starts near its final value,
* and the rest of the pre-charge lets it settle on the one diode.
Xboostsupply boostfeed boostb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L = 0.35 for its off-state leakage at ff_hot
Xrboost boostfeed VBNU VSS sky130_fd_pr__res_high_po_0p35 l=8.4 ; about 8 kohm
Xvbnuoff VBNU delayb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the bleed gates at VSS while EN is low, against the boost switch's leakage; weak, so an EN glitch leaves VBNU
Xboostswitch VBNU boost boostdiodes VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboostdiode0 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode1 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode2 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode3 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode4 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode5 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode6 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode7 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboostdiode8 boostdiodes VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
Xbleed0 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twenty units against the diode less the servo's share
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
Xbleed16 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed17 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed18 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbleed19 fold VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* MIRROR PRESET
* At 2 uA the mirror gate would take about 250 ns to fall from the well to its idle level. After
* the VBNU boost and until the source device is live, twenty diode units of their own are joined
* to the mirror gate and 80 uA is sunk from them, so the gate sits near its idle level when the
* servo starts. Their gates stay on their own node, so they add no load to the mirror afterwards.
* Twice the idle current per unit lets the gate slew within the window, and leaves it only
* about 25 mV below its idle level.
Xpresetdiode0 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode1 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode2 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode3 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode4 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode5 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode6 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode7 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode8 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode9 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode10 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode11 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode12 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode13 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode14 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode15 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode16 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode17 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode18 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetdiode19 presetdrain presetdrain VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xpresetswitch presetdrain presetiob mirror well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpresetcascode presetdrain VDD presetfoot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpresetsink0 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetsink1 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetsink2 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetsink3 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetsink4 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetsink5 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetsink6 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetsink7 presetfoot presetgate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetpass presetgate preset VBNU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetpassp presetgate presetb VBNU VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresetoff presetgate presetb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset level shifter, switch off while VDD is absent
Xpshiftn presetiob preset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpshiftnb presetio presetb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpshiftp presetiob presetio VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpshiftpb presetio presetiob VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpdefault presetio VDDIO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdefaultb presetiob VSS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with VDD absent both inputs are low, and this decides the latch

* WELL SWITCH
Xwellio well VDD VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries the pull-up current while disabled
Xwellcore well VDDIO VDD well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFTER
* The shifter runs from VDDIO, so the pull-up stays on whenever VDDIO is absent. With VDD
* absent both inputs are low and the weak default pull-down decides the latch.
Xshiftn gateonb live VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshiftnb gateon hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshiftp gateonb gateon VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xshiftpb gateon gateonb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdefault gateon VDDIO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, leaves the gate pulled up while VDD is absent

* ENABLE AND PRE-CHARGE PULSE
Xenbuf EN VSS VSS VDD VDD enable sky130_fd_sc_hd__buf_1
Xdelayin enable VSS VSS VDD VDD delayb sky130_fd_sc_hd__inv_1
Xrdelay delayb delayrc VSS sky130_fd_pr__res_high_po_0p35 l=67
Xcdelay delayrc VSS sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0
Xdelayout delayrc VSS VSS VDD VDD delayed sky130_fd_sc_hd__inv_1
Xdelayoutb delayed VSS VSS VDD VDD delayedb sky130_fd_sc_hd__inv_1
Xonb enable delayed VSS VSS VDD VDD onb sky130_fd_sc_hd__nand2_1
Xon onb VSS VSS VDD VDD on sky130_fd_sc_hd__inv_1
Xpre enable delayedb VSS VSS VDD VDD prechargeb sky130_fd_sc_hd__nand2_1
Xpreinv prechargeb VSS VSS VDD VDD precharge sky130_fd_sc_hd__inv_1
* the copies switch off two gate delays after the transmission gate has opened
Xcopiesdelay precharge VSS VSS VDD VDD copiesdelayed sky130_fd_sc_hd__inv_1
Xcopiesoff copiesdelayed VSS VSS VDD VDD copiesonb sky130_fd_sc_hd__inv_1
Xcopiesoffb copiesonb VSS VSS VDD VDD copiesoff sky130_fd_sc_hd__inv_1
Xcopieson copiesoff VSS VSS VDD VDD copieson sky130_fd_sc_hd__inv_1

* A pulse from EN falling until four delay cells later sets every delay node high, so an EN low
* of any length ends with the whole wake sequence. The switches are on only for the pulse, so the
* delay capacitors add no decap to the disabled macro's rail. Four cells (about 1.8 ns at ss_cold)
* and w = 6 lift each 0.34 pF to the rail within the pulse.
Xresetdelay1 enable VSS VSS VDD VDD resetdelay1 sky130_fd_sc_hd__dlygate4sd3_1
Xresetdelay2 resetdelay1 VSS VSS VDD VDD resetdelay2 sky130_fd_sc_hd__dlygate4sd3_1
Xresetdelay3 resetdelay2 VSS VSS VDD VDD resetdelay3 sky130_fd_sc_hd__dlygate4sd3_1
Xresetdelay4 resetdelay3 VSS VSS VDD VDD resetdelay4 sky130_fd_sc_hd__dlygate4sd3_1
Xresetpulse delayb resetdelay4 VSS VSS VDD VDD resetb sky130_fd_sc_hd__nand2_1
Xresetdelay delayrc resetb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xresetboost delayrcboost resetb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xresetfast delayrcfast resetb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xresetsettle delayrcsettle resetb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VBNU boost pulse, the first 8 ns of the pre-charge. 28.5 um rather than 27 wakes the source
* device about 0.5 ns later at tt, with VBPU nearer its final value, so its wake kick into the
* rail starts more slowly and rings the rail less; 30 um rings it more at ff_hot.
Xrdelayboost delayb delayrcboost VSS sky130_fd_pr__res_high_po_0p35 l=28.5
Xcdelayboost delayrcboost VSS sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0
Xboostend delayrcboost VSS VSS VDD VDD boostended sky130_fd_sc_hd__inv_1
Xboostendb boostended VSS VSS VDD VDD boostopen sky130_fd_sc_hd__inv_1
Xboostb enable boostopen VSS VSS VDD VDD boostb sky130_fd_sc_hd__nand2_1
Xboost boostb VSS VSS VDD VDD boost sky130_fd_sc_hd__inv_1
Xholdgate enable boostended iopresent VSS VSS VDD VDD hold sky130_fd_sc_hd__nand3_1
Xlive hold VSS VSS VDD VDD live sky130_fd_sc_hd__inv_1
Xpresetb enable delayedb boostended VSS VSS VDD VDD presetb sky130_fd_sc_hd__nand3_1
Xpreset presetb VSS VSS VDD VDD preset sky130_fd_sc_hd__inv_1

* IDLE SERVO
* Two copies of a source unit are held against a 4 uA replica copy. The amplifier integrates
* the difference on the trim gate, which steals part of the bleed diode's current, so the bleed
* follows. The trim gate is held at VBNU while EN is low, while VDDIO is absent, and through the
* VBNU boost, which drives its capacitor. It then floats on the slow tail alone until the source device is live, so it
* does not wind up against a mirror that is held off.
Xcopy0 copy mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; two source units, 4 uA at the target idle of 160 uA
Xcopy1 copy mirror VDDIO well sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xcopydiode copy copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefsource reference VBPU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrefdiode reference reference VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier
Xpaircopy servodiode copy servotail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpairref trimgate reference servotail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloaddiode servodiode servodiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small and low-Vt, so the mirror node follows a 0.2 uA tail
Xloadout trimgate servodiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slow tail, about 10 nA, always on while enabled
Xslowsource slowbias VBPU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.2 uA keeps the bias node stiff
Xslowdiode slowbias slowbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xslowtail servotail slowbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast tail, about 0.5 uA, only in the fast pulse
* Switched at its drain, where the step couples into VBNU only through the overlap. Switching
* its gate shared about 26 fC with VBNU and dipped it by 40 mV as the source device went live.
Xfasttail fastdrain VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfastswitch servotail fast fastdrain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim
Xcservo trimgate VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xsteal VBNU trimgate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1.2 uA with the trim gate at VBNU, as the servo settles at typical
Xhold trimgate hold VBNU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdp trimgate live VBNU VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDDIO PRESENT
* With VDDIO absent the copy carries nothing, so the servo is held as before the source device
* is live, to avoid winding up. The pull-up is weak and runs only while EN is high.
Xiosense iopresentb VDDIO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiopull iopresentb delayb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiooff iopresentb delayb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiopresent iopresentb VSS VSS VDD VDD iopresent sky130_fd_sc_hd__inv_1

* FAST PULSE
Xrdelayfast delayb delayrcfast VSS sky130_fd_pr__res_high_po_0p35 l=420
Xcdelayfast delayrcfast VSS sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0
Xfastend delayrcfast VSS VSS VDD VDD fastended sky130_fd_sc_hd__inv_1
Xfastendb fastended VSS VSS VDD VDD fastopen sky130_fd_sc_hd__inv_1
Xfastb on fastopen VSS VSS VDD VDD fastb sky130_fd_sc_hd__nand2_1
Xfast fastb VSS VSS VDD VDD fast sky130_fd_sc_hd__inv_1
Xfilteredgate enable fastopen VSS VSS VDD VDD filtered sky130_fd_sc_hd__nand2_1
Xfilteredb filtered VSS VSS VDD VDD filteredb sky130_fd_sc_hd__inv_1
Xrdelaysettle delayb delayrcsettle VSS sky130_fd_pr__res_high_po_0p35 l=100
Xcdelaysettle delayrcsettle VSS sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0
Xsettlestart delayrcsettle VSS VSS VDD VDD settlestarted sky130_fd_sc_hd__inv_1
Xsettlingb enable settlestarted fastopen VSS VSS VDD VDD settlingb sky130_fd_sc_hd__nand3_1
Xsettling settlingb VSS VSS VDD VDD settling sky130_fd_sc_hd__inv_1

* WIRE LOADS
Cwire_mirror mirror VSS 10f
Cwire_fold fold VSS 10f
Cwire_vgate vgate VSS 5f
Cwire_copy copy VSS 5f
.ends
