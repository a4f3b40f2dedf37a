.subckt dr_bias VDD VDDIO VSS IBIAS EN TEST VBP VBN ENB ASENSE VBPU VBNU IBSTEP READY VFL

* ENABLE AND WAKE PULSES
* The enable and stage-1 inverters are x4, because ENN, ENI and P1B each carry about 100 fF of drawn
* wiring and the stage-1 switch gates, and an x1 inverter delayed the wake by 6 ns at ss_cold.
XIEN EN VSS VSS VDD VDD ENN sky130_fd_sc_hd__inv_4
XIENI ENN VSS VSS VDD VDD ENI sky130_fd_sc_hd__inv_4
* Reset pulse for D1 to D3, from EN falling until eight delay cells later (about 3.5 ns at
* ss_cold), long enough for the drivers below to lift 0.5 pF to the rail
XDL1 ENI VSS VSS VDD VDD DL1 sky130_fd_sc_hd__dlygate4sd3_1
XDL2 DL1 VSS VSS VDD VDD DL2 sky130_fd_sc_hd__dlygate4sd3_1
XDL3 DL2 VSS VSS VDD VDD DL3 sky130_fd_sc_hd__dlygate4sd3_1
XDL4 DL3 VSS VSS VDD VDD DL4 sky130_fd_sc_hd__dlygate4sd3_1
XDL5 DL4 VSS VSS VDD VDD DL5 sky130_fd_sc_hd__dlygate4sd3_1
XDL6 DL5 VSS VSS VDD VDD DL6 sky130_fd_sc_hd__dlygate4sd3_1
XDL7 DL6 VSS VSS VDD VDD DL7 sky130_fd_sc_hd__dlygate4sd3_1
XDL8 DL7 VSS VSS VDD VDD DL8 sky130_fd_sc_hd__dlygate4sd3_1
XRSN ENN DL8 VSS VSS VDD VDD RSB sky130_fd_sc_hd__nand2_1

* Stage 1 (about 13 ns) and stage 2 (about 24 ns) end when the delayed ENB falls through the gate
* threshold. READY follows after about 30 ns, and after EN falls it returns once D3 is set again.
XRD1 ENN D1 VSS sky130_fd_pr__res_high_po_0p35 l=22.5 ; node A's release; 0.5 um more lifts the wake cut at ss_cold
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRD2 ENN D2 VSS sky130_fd_pr__res_high_po_0p35 l=39 ; sets stage 2 with the drivers' output load on D2
XCD2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRD3 ENN D3 VSS sky130_fd_pr__res_high_po_0p35 l=75
XCD3 D3 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* The reset pulse drives D1 to D3 high through tristate inverters (ENI is low through the pulse),
* so an EN low of any length ends with the whole wake sequence, not with a bias emptied and no
* pre-charge. They drive only for the pulse, because held on they make the timing capacitors a
* lossy decap on the disabled macro's rail. x8, because their stacked pfets must lift D1 to D3
* within the pulse at ss_cold.
XRSD1 ENI RSB VSS VSS VDD VDD D1 sky130_fd_sc_hd__einvn_8
XRSD2 ENI RSB VSS VSS VDD VDD D2 sky130_fd_sc_hd__einvn_8
XRSD3 ENI RSB VSS VSS VDD VDD D3 sky130_fd_sc_hd__einvn_8
XAP1 ENI D1 VSS VSS VDD VDD P1 sky130_fd_sc_hd__and2_1
XIP1 P1 VSS VSS VDD VDD P1B sky130_fd_sc_hd__inv_4
XAP2 ENI D2 VSS VSS VDD VDD P2 sky130_fd_sc_hd__and2_1
XIP2 P2 VSS VSS VDD VDD P2B sky130_fd_sc_hd__inv_1
XAP3 P2 P1B VSS VSS VDD VDD P3 sky130_fd_sc_hd__and2_1
XXRD ENI D3 VSS VSS VDD VDD READY sky130_fd_sc_hd__xor2_1

* Node A stays clamped through stage 1, so the shunt cannot draw while VBP and VBN are coarse.
XNCL ENI P1B VSS VSS VDD VDD ENB sky130_fd_sc_hd__nand2_1

* BIAS INPUT
* L = 1 throughout the bias mirrors, for matching and output resistance
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the mirror gates still when the pre-charge sinks switch
XCIB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PFET MASTER
* 10 uA into a pfet diode whose gate PD feeds every pfet mirror below; ENI switches it off
XMS2 NS2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW2 PD ENI NS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUPD PD ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UNDERSHOOT DAMPER BIAS
* 10 uA sourced into VBNU and 10 uA sunk from VBPU, both 1:1 copies that stop with EN. VBNU has a
* pfet master of its own, because PD carries many gates and reaches its final current only about
* 60 ns after EN, which would leave the undershoot damper's pre-charge short.
XMSU NSU IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWU PDU ENI NSU VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDU PDU PDU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUPDU PDU ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVBNU VBNU PDU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 NS3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW3 VBPU ENI NS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEP GENERATOR BIAS
* Twice the 10 uA, so IBSTEP carries 20 uA; TEST alone switches it, whatever EN is
XMS4 NS4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW4 PT TEST NS4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPUPT PT TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIBS IBSTEP PT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* VBP REPLICA AND FILTER
* M4 at 1/40, fed 10 uA; M4's larger drain-source voltage brings it to about 350 uA
XMP4R VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMS1 NS1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW1 VBPR ENI NS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 3 pF, so that M4's gate-source capacitance couples only about 7% of a rail step onto VBP;
* with 1.5 pF it coupled 13% and the shunt gave 7.7 mA at +40 mV at ss_hot. 30 kohm puts the corner
* near 1.8 MHz.
XRF VBPR VBP VSS sky130_fd_pr__res_high_po_0p35 l=32
XCF VBP VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XPUVBP VBP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP PRE-CHARGE
* A 40x replica runs only during stage 2 and drives VBP through about 300 ohm in stage 1 and 2.5 kohm
* in stage 2, scaled to the 3 pF hold. The second stage averages the rail over a few ns, so the value
* left at the end is not one instant of a ring.
* forty copies of the filter's replica, because the kit bins one wide device apart from these
XMP4B_01 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_02 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_03 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_04 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_05 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_06 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_07 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_08 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_09 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_10 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_11 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_12 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_13 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_14 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_15 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_16 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_17 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_18 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_19 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_20 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_21 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_22 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_23 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_24 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_25 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_26 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_27 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_28 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_29 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_30 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_31 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_32 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_33 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_34 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_35 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_36 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_37 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_38 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_39 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
XMP4B_40 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.68 ps=7.68
* forty copies of the replica's own sink, because the kit bins a 2 um device apart from a wide one
XMS5_01 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_02 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_03 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_04 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_05 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_06 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_07 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_08 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_09 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_10 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_11 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_12 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_13 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_14 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_15 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_16 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_17 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_18 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_19 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_20 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_21 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_22 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_23 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_24 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_25 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_26 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_27 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_28 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_29 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_30 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_31 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_32 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_33 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_34 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_35 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_36 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_37 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_38 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_39 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5_40 NS5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW5 VBPB P2 NS5 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.45 ps=32.18
XPUB VBPB P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 VBPB PC1 VSS sky130_fd_pr__res_high_po_2p85 l=2
XTN1 PC1 P1 VBP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XTP1 PC1 P1B VBP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XR2 VBPB PC2 VSS sky130_fd_pr__res_high_po_0p69 l=5
XTN2 PC2 P2 VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP2 PC2 P2B VBP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN PRE-CHARGE
* M4 and M3 copies at 1/2 set VBN in stage 1; the servo then trims the last few mV. The M4 copy
* is two fingers wider because M4's drain sits lower than the copy's and M4 carries more.
XSWP3 VS3 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
XMP3C VBNC VBPB VS3 VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=9 ad=13.05 as=16.31 pd=100.44 ps=125.55
XMN3C VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Low-Vt transmission gate, because an nfet alone cannot pass about 1.0 V from a 1.62 V gate at ss.
* Both halves have the same gate area, so their charge cancels when stage 1 ends; a 4 um nfet
* against the 16 um pfet left VBN 13 mV high.
XSWN3 VBNC P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XSWN3P VBNC P1B VBN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* Weak, so an EN glitch too short to set D1 leaves VBN within a few mV. Node A is clamped through
* ENB at once in any case.
XPDN VBN ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCVBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* REFERENCE AND FLOOR BIAS
* Ten M2 fingers at about 7 uA give node A's target for I1q near 160 uA at tt. The diode above it
* carries the same current and sets VFL, the gate of the floor sense device in dr_od. VFL is held
* low while ENB is high, so the floor does not fight the node A clamp.
XMPR VFLR PD VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
* 4x boost of the reference during stage 1, so VREF is up before the clamp releases
XMPRB VFLB PD VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=1 nf=4 ad=1.62 as=2.43 pd=12.36 ps=18.54
XSWPRB VFLB P1B VFLR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFR VFLR VFLR VREF VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMREF VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10 ad=1.0875 as=1.305 pd=10.4 ps=12.48
* The reference chain runs from EN; only VFL itself waits for the clamp to release
XSWFL VFLR ENB VFL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDFL VFL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NODE A FILTER
* 200 kohm and 0.1 pF. The filter is held at the reference in stage 1, while node A is clamped,
* and shorted in the rest of stage 2 so that the servo sees node A itself.
XRAS ASENSE AF VSS sky130_fd_pr__res_high_po_0p35 l=215
XCAS AF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XSWAR VREF P1 AF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWAS ASENSE P3 AF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SERVO AMPLIFIER
* 100 nA tail and 1/19 output mirrors on the 0.5 pF VBN hold and M3's gate set the loop near
* 400 kHz. In stage 2 a 2.5 uA tail and full-ratio outputs speed it up.
XMT T PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTB TB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWTB T P2B TB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 O1 AF T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
XP2 O2 VREF T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
XN1 O1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 O2 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1O VBN O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2O O3 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 O3 O3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 VBN O3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full-ratio outputs for stage 2
XN1B NB1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1B NB1 P2 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B NB2 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2B NB2 P2 O3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
