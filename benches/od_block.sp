dr_od and dr_bias block bench: shunt current at +40 mV, idle shunt current, node A floor
.param pkgdrop=0.4m rail0={vdd-pkgdrop}

* RAIL
* The rail is held stiff at its loaded value, steps +40 mV in 1 ns at 300 ns and back, and then
* dips 93 mV for 4 ns at 500 ns, about the leading half-cycle of the bench rail.
Vrail rail 0 PWL(0 {rail0} 300n {rail0} 301n {rail0+0.04} 320n {rail0+0.04} 321n {rail0}
+ 500n {rail0} 501n {rail0-0.093} 505n {rail0-0.093} 506n {rail0})
Vodsense rail odvdd 0
Ven en 0 {vdd}
Vtest test 0 0
Ribias_en en enin 1k
Rtest test testin 1k
Iibias rail ibias 10u

* DEVICE UNDER TEST
Xbias rail vddio 0 ibias enin testin vbp vbn enb asense vbpu vbnu ibstep ready vfl dr_bias
Xod odvdd 0 vbp vbn enb asense vfl dr_od
Vvddio vddio 0 {vddio}

* LOADS OF THE OTHER BLOCKS
Xudn vbnu vbnu 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xudp vbpu vbpu rail rail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstep ibstep ibstep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xready ready 0 0 rail rail readyout sky130_fd_sc_hd__buf_2

* SHUNT COPY
* A bench copy of M1 with its drain on the rail and its gate buffered from node A gives the idle
* shunt current from the port alone, because the drawn block's devices cannot be probed.
Eacopy acopy 0 asense 0 1
Vm1copy rail m1copy 0
Xm1copy m1copy acopy 0 0 sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=100 ad=10.875 as=11.0925 pd=104 ps=105.5

.control
set num_threads=1
save i(Vodsense) i(Vm1copy) asense
tran 0.05n 520n 0 0.05n
meas tran iod_idle avg i(Vodsense) from=280n to=300n
meas tran iod_40 find i(Vodsense) at=303n
meas tran i1_idle avg i(Vm1copy) from=280n to=300n
meas tran a_idle avg v(asense) from=480n to=500n
meas tran a_min min v(asense) from=500n to=515n
let ishunt_40mv_ma = 1000*(iod_40-iod_idle)
let i1q_ua = 1e6*i1_idle
let iod_idle_ua = 1e6*iod_idle
let a_floor_mv = 1000*(a_min-a_idle)
echo "ishunt_40mv_ma = $&ishunt_40mv_ma"
echo "i1q_ua = $&i1q_ua"
echo "a_floor_mv = $&a_floor_mv"
echo "iod_idle_ua = $&iod_idle_ua"
.endc
.end
