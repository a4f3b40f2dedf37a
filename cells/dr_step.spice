.subckt dr_step VDD VSS IBSTEP STEP3 STEP2 STEP1 STEP0

* REFERENCE
* The 20 uA from IBSTEP is mirrored up 2.5 times into the pfet diode that biases every bit source.
* Each bit source instance is 1.5 times this diode at the same finger width, so an LSB gets 150 uA.
* The mirror is L = 4 because its drain swings with the rail, and at L = 1 its gds alone was
* most of the block's 4 mS conductance to the rail.
XD0 IBSTEP IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XD1 IBSTEP IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM0 PD IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1 PD IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 PD IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 PD IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 PD IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=32.0 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=2
XRPB PD PB VSS sky130_fd_pr__res_high_po_0p35 l=10.0
* PB is filtered from the diode and decoupled to the rail, not to VSS, so the bit sources keep
* their Vsg through a rail ring. Each bit's source error reaches the rail nine times over through
* its sink mirror, so the decoupling capacitors on PB, PC and VC are large.
XCB VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=80.0 l=20.0 ad=11.6 as=11.6 pd=81.16 ps=81.16 nf=4

* SOURCE CASCODE BIAS
* PC follows the rail through its diode and its MOS capacitor, so the source drains do too.
* XPC is sized so that the sources keep about 0.3 V of Vsd at ss_hot, 1.62 V.
XMC0 PC IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC1 PC IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP VDD PC VDD VDD sky130_fd_pr__pfet_01v8 w=120.0 l=20.0 ad=17.4 as=17.4 pd=121.74 ps=121.74 nf=6

* SINK CASCODE BIAS
* VC is two nfet diodes above VSS, so the sink cascodes hold their sources still while the rail rings.
* The MOS capacitor keeps VC against the cascodes' Cgd from the rail at 120 MHz.
XPV VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV1 VC VC VN VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV2 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCV VSS VC VSS VSS sky130_fd_pr__nfet_01v8 w=120.0 l=20.0 ad=17.4 as=17.4 pd=121.74 ps=121.74 nf=6

* BIAS DETECT
* With no IBSTEP current the pfet diode alone would leave PB a few hundred mV below VDD,
* and the bit sources then leak about 1 uA at ff_hot. XPU ties PB to VDD instead.
XDT DET IBSTEP VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDL DET VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDIP DETB DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDIN DETB DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU PB DETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each bit is a cascoded pfet source (XC, XKP) that feeds its gate node for good. The node is held
* by one 8.6 um lvt finger (XR) beside a sink of nine 8.57 um fingers, and XPD shorts it to VSS
* while the bit is off. Keep the diode a single finger as wide as a sink finger, because a narrow
* diode against wide sink fingers moved the ratio by 4 % between tt and ff_hot.
* There is no series switch, because at ss_hot the source, its cascode and the lvt sink gate
* use all of 1.62 V. The cascode keeps the gate node's swing away from PB.
* The sinks are cascoded (XK) too, so the rail reaches neither their drains nor their gates. XK is
* lvt to leave the sinks 0.5 V of Vds at ss_hot; with a regular nfet they sat near triode and
* the full scale fell 7 % at the hot corners.
* XPD must also sink the bit's source current, so it is short and wide enough to fall in 1 ns.
* The diode finger is 1 % wider than a sink finger, which centres code 15 on 18.75 mA over the
* corners. A MOS capacitor on each gate node, weighted like the bit, keeps the rise over 0.5 ns.

* BIT 0
XI0P STEPB0 STEP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0N STEPB0 STEP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC0_0 N0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC0_1 N0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XKP0 G0 PC N0 VDD sky130_fd_pr__pfet_01v8 w=96.0 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16 nf=3
XPD0 G0 STEPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR0_0 G0 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XS0_0 K0 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XK0 VDD VC K0 VSS sky130_fd_pr__nfet_01v8_lvt w=68.0 l=0.5 ad=9.86 as=9.86 pd=70.32 ps=70.32 nf=8
* gate wire load across the sink array
CW0 G0 VSS 22f
XCG0 VSS G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 1
XI1P STEPB1 STEP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N STEPB1 STEP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_0 N1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC1_1 N1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC1_2 N1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC1_3 N1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XKP1 G1 PC N1 VDD sky130_fd_pr__pfet_01v8 w=192.0 l=0.5 ad=27.84 as=27.84 pd=193.74 ps=193.74 nf=6
XPD1 G1 STEPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR1_0 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR1_1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XS1_0 K1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS1_1 K1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XK1 VDD VC K1 VSS sky130_fd_pr__nfet_01v8_lvt w=136.0 l=0.5 ad=19.72 as=19.72 pd=140.64 ps=140.64 nf=16
* gate wire load across the sink array
CW1 G1 VSS 38f
XCG1 VSS G1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 2
XI2P STEPB2 STEP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=2.0 ad=0.487 as=0.487 pd=3.94 ps=3.94
XI2N STEPB2 STEP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_0 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC2_1 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC2_2 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC2_3 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC2_4 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC2_5 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC2_6 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC2_7 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XKP2 G2 PC N2 VDD sky130_fd_pr__pfet_01v8 w=384.0 l=0.5 ad=55.68 as=55.68 pd=387.48 ps=387.48 nf=12
XPD2 G2 STEPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XR2_0 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR2_1 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR2_2 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR2_3 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XS2_0 K2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS2_1 K2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS2_2 K2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS2_3 K2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XK2 VDD VC K2 VSS sky130_fd_pr__nfet_01v8_lvt w=272.0 l=0.5 ad=39.44 as=39.44 pd=281.28 ps=281.28 nf=32
* gate wire load across the sink array
CW2 G2 VSS 68f
XCG2 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 3
XI3P STEPB3 STEP3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=2.0 ad=0.974 as=0.974 pd=7.3 ps=7.3
XI3N STEPB3 STEP3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3_0 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_1 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_2 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_3 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_4 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_5 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_6 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_7 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_8 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_9 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_10 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_11 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_12 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_13 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_14 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XC3_15 N3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=48.0 l=1.0 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=3
XKP3 G3 PC N3 VDD sky130_fd_pr__pfet_01v8 w=768.0 l=0.5 ad=111.36 as=111.36 pd=774.96 ps=774.96 nf=24
XPD3 G3 STEPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=24.0 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
XR3_0 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR3_1 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR3_2 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR3_3 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR3_4 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR3_5 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR3_6 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XR3_7 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.35 ad=2.494 as=2.494 pd=17.78 ps=17.78
XS3_0 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS3_1 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS3_2 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS3_3 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS3_4 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS3_5 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS3_6 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XS3_7 K3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=77.1 l=0.35 ad=12.422 as=12.422 pd=88.567 ps=88.567 nf=9
XK3 VDD VC K3 VSS sky130_fd_pr__nfet_01v8_lvt w=544.0 l=0.5 ad=78.88 as=78.88 pd=562.56 ps=562.56 nf=64
* gate wire load across the sink array
CW3 G3 VSS 128f
XCG3 VSS G3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=4.0 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dr_step
