dr_bias block bench: shunt idle current that the servo sets through a copy of the overshoot damper's stage

* SUPPLIES AND INPUTS
* EN is high from the operating point, so the figure is the servo's balance and not its wake.
Vdd vdd 0 {vdd}
Vvddio vddio 0 {vddio}
Iibias vdd ibias 10u
Ven en 0 {vdd}
Vtest test 0 0
Ren en enin 1k
Rtest test testin 1k

* DEVICE UNDER TEST
Xbias vdd vddio 0 ibias enin testin vbp vbn enb asense vbpu vbnu ibstep ready vfl dr_bias

* STAGE LOAD
* Kit transistors in dr_od's sizes close the servo loop, floor included, because the floor is
* what lifts node A after the clamp releases. The shunt's drain current is read through Vshunt.
XM4 asense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=14 ad=20.3 as=22.33 pd=156.24 ps=170.99
XM3 asense vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35
XM2 asense asense 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Vshunt vdd shunt 0
XM1 shunt asense 0 0 sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=100 ad=10.875 as=11.0925 pd=104 ps=105.5
XM6 asense enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFC fg vfl asense 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFL fg 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFS asense fg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.9 ps=53.63

* LOADS OF THE OTHER BLOCKS
Xudn vbnu vbnu 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xudp vbpu vbpu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstep ibstep ibstep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xready ready 0 0 vdd vdd readyout sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save i(Vshunt) asense
tran 0.1n 300n 0 0.1n
meas tran i1_idle avg i(Vshunt) from=250n to=300n
meas tran a_final avg v(asense) from=250n to=300n
let i1q_ua = 1e6*i1_idle
echo "i1q_ua = $&i1q_ua"
.endc
.end
