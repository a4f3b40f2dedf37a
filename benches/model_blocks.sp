dipless-rail model: damper blocks on a stiff rail, for the model's fit
.include "@HEADER@"
.include "@NETLIST@"

* RAIL AND SUPPLIES
* The rail source is stiff and follows the stimulus that model/fit.py writes: a level 40 mV up,
* the bench rail's answers to lane steps, node A's 93 mV dip, and a level each way.
Vrail rail 0 pwl(
@STIMULUS@
+ )
Vio vddio 0 {vddio}
Ven en 0 {vdd}
Rtest test 0 10k
Vibias_supply ibias_supply 0 {vdd}
Iibias ibias_supply ibias 10u

* DAMPERS AND BIAS
* Wired as the top level wires them, with a 0 V source in series with each damper's supply pins.
xbias rail vddio 0 ibias en test vbp vbn enb asense vbpu vbnu ibstep ready vfloor dr_bias
Vod rail od_vdd 0
xod od_vdd 0 vbp vbn enb asense vfloor dr_od
Vud rail ud_vdd 0
Vudio vddio ud_vddio 0
xud ud_vddio ud_vdd 0 en vbpu vbnu dr_ud
xready ready 0 0 rail rail ready_buffered sky130_fd_sc_hd__buf_2
Cwire_ibstep ibstep 0 20f
Cwire_vbpu vbpu 0 20f
Cwire_vbnu vbnu 0 20f

* Node A starts at its idle, because with EN high the bias can also rest with node A near VDD.
.nodeset v(asense)=0.65

* The stimulus's corners bound the step in the rings; a 100 ps limit took a fifth longer.
.options klu
.tran 20p @STOP@n 0 200p
.control
set num_threads=1
save v(rail) v(asense) i(Vrail) i(Vod) i(Vud) i(Vudio) v(vbp) v(vbnu)
run
let rail = v(rail)
let asense = v(asense)
let irail = -i(Vrail)
let iod = i(Vod)
let iud = i(Vud)
let iudio = i(Vudio)
let vbp = v(vbp)
let vbnu = v(vbnu)
set wr_vecnames
set wr_singlescale
wrdata blocks_waves.txt rail asense irail iod iud iudio vbp vbnu
.endc
.end
