dipless-rail loop gains of the overshoot, undershoot and servo loops
.include benches/bench_rail.inc

* SUPPLIES AND PACKAGES
Vboard board 0 {vdd}
Vio io 0 {vddio}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p
Ven en_source 0 {vdd}
Ren en_source en 1k
Rtest test 0 10k
Vibias_supply ibias_supply 0 {vdd}
Iibias ibias_supply ibias 10u

* DAMPERS AND BIAS
* Wired as the top level wires them, with a break at each loop: the OD and UD supply pins, where
* all of a damper's coupling to the rail passes, and the servo's output at M3's gate.
xbias rail vddio 0 ibias en test vbp vbn_servo enb asense vbpu vbnu ibstep ready vfloor dr_bias
xod od_vdd 0 vbp vbn enb asense vfloor dr_od
xud vddio ud_vdd 0 en ud_vbpu ud_vbnu dr_ud
xready ready 0 0 rail rail ready_buffered sky130_fd_sc_hd__buf_2
Cwire_ibstep ibstep 0 20f
Cwire_vbpu vbpu 0 20f
Cwire_vbnu vbnu 0 20f

* The undershoot damper's two bias currents pass through 0 V sources, so that its peak copy below
* can be fed the same currents.
Vmeter_vbpu vbpu ud_vbpu 0
Vmeter_vbnu vbnu ud_vbnu 0

* LOOP BREAKS
* Each break is a 0 V source from the return side to the forward side. A damper's supply pin is a
* one-port, so its loop is the impedance ratio from the voltage injection alone. The servo's break
* also has a current source into the return side, and the post script combines the two.
Vinj_od od_vdd rail dc 0 ac 0
Vinj_ud ud_vdd rail dc 0 ac 0
Vinj_bias vbn vbn_servo dc 0 ac 0
Iinj_bias 0 vbn_servo dc 0 ac 0

* OVERSHOOT DAMPER AT ITS PEAK CURRENT
* The bias block's outputs are slow (VBP filter near 1.5 MHz, servo under 1 MHz), so through a ring
* they hold their idle values while the rail rises. An AC analysis can only linearise at a DC point,
* so this copy gets its bias pins from sources set to the idle values of the run above and its
* rail 40 mV above the idle rail, the point where the shunt must carry 8 mA.
Vboard_peak board_peak 0 {vdd}
xrail_peak board_peak rail_peak 0 bench_rail
xod_peak od_vdd_peak 0 vbp_peak vbn_peak 0 asense_peak vfloor_peak dr_od
Vinj_peak od_vdd_peak rail_peak dc 0 ac 0
* VBP and VBN are held through 1 MH beside the capacitance that holds them on the die (the 3 pF
* VBP filter capacitor and the 0.5 pF VBN capacitor in dr_bias), so M4's and M3's gate coupling to
* the rail acts as it does through a ring. VFL comes from a diode chain and is held directly.
Vhold_vbp hold_vbp 0 {vdd - 0.8}
Lhold_vbp hold_vbp vbp_peak 1meg
Cdie_vbp vbp_peak 0 3p
Vhold_vbn hold_vbn 0 0.9
Lhold_vbn hold_vbn vbn_peak 1meg
Cdie_vbn vbn_peak 0 0.5p
Vhold_vfloor vfloor_peak 0 1.0

* UNDERSHOOT DAMPER AT ITS PEAK CURRENT
* The sense gate sits behind its 2.6 MHz filter and the servo integrates on its own capacitor, so
* through a ring both hold their idle values while the rail falls. This copy of dr_ud gets the two
* nets (vgate and trimgate) from sources set to the idle values of the run above, and its rail
* 40 mV below the idle rail. The bias block's currents into VBPU and VBNU do not follow the rail,
* so they come from current sources set to their idle values, and VBPU follows the rail through
* the replica as it does on the die.
* Each hold is fed through 1 MH, so the source sets the net's operating point alone and the net
* keeps its own capacitance across the sweep. A source straight on vgate took away the coupling
* of the sense gates into it and raised the copy's admittance by about a fifth near 130 MHz.
Vboard_udpeak board_udpeak 0 {vdd}
Vio_udpeak io_udpeak 0 {vddio}
xrail_udpeak board_udpeak rail_udpeak 0 bench_rail
xio_udpeak io_udpeak vddio_udpeak 0 bench_rail cdecap=100p
Ren_udpeak en_source en_udpeak 1k
xud_peak vddio_udpeak ud_vdd_peak 0 en_udpeak vbpu_udpeak vbnu_udpeak dr_ud
Vinj_udpeak ud_vdd_peak rail_udpeak dc 0 ac 0
Ihold_vbpu vbpu_udpeak 0 10u
Ihold_vbnu 0 vbnu_udpeak 10u
Cwire_vbpu_udpeak vbpu_udpeak 0 20f
Cwire_vbnu_udpeak vbnu_udpeak 0 20f
Vhold_vgate hold_vgate 0 {vdd - 0.8}
Lhold_vgate hold_vgate xud_peak.vgate 1meg
Vhold_trimgate hold_trimgate 0 0.5
Lhold_trimgate hold_trimgate xud_peak.trimgate 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save rail vbp vbn vfloor asense od_vdd ud_vdd vbn_servo rail_peak od_vdd_peak asense_peak
+ i(Vinj_od) i(Vinj_ud) i(Vinj_bias) i(Vinj_peak) i(Vboard_peak)
+ xud.vgate xud.trimgate rail_udpeak ud_vdd_peak i(Vmeter_vbpu) i(Vmeter_vbnu) i(Vinj_udpeak)

* IDLE POINT
op
let rail_idle = v(rail)
let vbp_idle = v(vbp)
let vbn_idle = v(vbn)
let vfloor_idle = v(vfloor)
let a_idle = v(asense)
let iod_idle = -i(Vinj_od)
echo "rail_idle_v = $&rail_idle"
echo "a_idle_v = $&a_idle"
echo "vbn_idle_v = $&vbn_idle"
* Plain variables outlive the op plot, which the AC runs below replace.
set rail_hold = "$&rail_idle"
set vbp_hold = "$&vbp_idle"
set vbn_hold = "$&vbn_idle"
set vfloor_hold = "$&vfloor_idle"
set iod_hold = "$&iod_idle"
let vgate_idle = v(xud.vgate)
let trimgate_idle = v(xud.trimgate)
let ivbpu_idle = -i(Vmeter_vbpu)
let ivbnu_idle = i(Vmeter_vbnu)
let iud_idle = -i(Vinj_ud)
set vgate_hold = "$&vgate_idle"
set trimgate_hold = "$&trimgate_idle"
set ivbpu_hold = "$&ivbpu_idle"
set ivbnu_hold = "$&ivbnu_idle"
set iud_hold = "$&iud_idle"

* One AC run a source
alter @Vinj_od[acmag] = 1
ac dec 40 1k 3g
wrdata stab_od_v.txt v(rail) v(od_vdd) i(Vinj_od)
alter @Vinj_od[acmag] = 0

alter @Vinj_ud[acmag] = 1
ac dec 40 1k 3g
wrdata stab_ud_v.txt v(rail) v(ud_vdd) i(Vinj_ud)
alter @Vinj_ud[acmag] = 0

alter @Vinj_bias[acmag] = 1
ac dec 40 1k 3g
wrdata stab_bias_v.txt v(vbn_servo) v(vbn) i(Vinj_bias)
alter @Vinj_bias[acmag] = 0
alter @Iinj_bias[acmag] = 1
ac dec 40 1k 3g
wrdata stab_bias_i.txt v(vbn_servo) v(vbn) i(Vinj_bias)
alter @Iinj_bias[acmag] = 0

* PEAK POINT OF THE OVERSHOOT DAMPER
* Passes on the board voltage bring the peak copy's rail to 40 mV above the idle rail, whatever
* the shunt draws through the package.
alter Vhold_vbp dc = $vbp_hold
alter Vhold_vbn dc = $vbn_hold
alter Vhold_vfloor dc = $vfloor_hold
let board_peak = $rail_hold + 0.04
set board_hold = "$&board_peak"
alter Vboard_peak dc = $board_hold
op
let board_peak = $board_hold + $rail_hold + 0.04 - v(rail_peak)
set board_hold = "$&board_peak"
alter Vboard_peak dc = $board_hold
op
let board_peak = $board_hold + $rail_hold + 0.04 - v(rail_peak)
set board_hold = "$&board_peak"
alter Vboard_peak dc = $board_hold
op
let peak_offset_mv = (v(rail_peak) - $rail_hold) * 1000
let ishunt_peak_ma = (-i(Vinj_peak) - $iod_hold) * 1000
let a_peak = v(asense_peak)
echo "peak_offset_mv = $&peak_offset_mv"
echo "ishunt_peak_ma = $&ishunt_peak_ma"
echo "a_peak_v = $&a_peak"
alter @Vinj_peak[acmag] = 1
ac dec 40 1k 3g
wrdata stab_peak_v.txt v(rail_peak) v(od_vdd_peak) i(Vinj_peak)
alter @Vinj_peak[acmag] = 0

* PEAK POINT OF THE UNDERSHOOT DAMPER
* Passes on the board voltage bring the copy's rail to 40 mV below the idle rail, whatever it
* sources through the package.
alter Vhold_vgate dc = $vgate_hold
alter Vhold_trimgate dc = $trimgate_hold
alter Ihold_vbpu dc = $ivbpu_hold
alter Ihold_vbnu dc = $ivbnu_hold
let board_udpeak = $rail_hold - 0.04
set board_udhold = "$&board_udpeak"
alter Vboard_udpeak dc = $board_udhold
op
let board_udpeak = $board_udhold + $rail_hold - 0.04 - v(rail_udpeak)
set board_udhold = "$&board_udpeak"
alter Vboard_udpeak dc = $board_udhold
op
let board_udpeak = $board_udhold + $rail_hold - 0.04 - v(rail_udpeak)
set board_udhold = "$&board_udpeak"
alter Vboard_udpeak dc = $board_udhold
op
let ud_peak_offset_mv = (v(rail_udpeak) - $rail_hold) * 1000
let isource_peak_ma = ($iud_hold + i(Vinj_udpeak)) * 1000
echo "ud_peak_offset_mv = $&ud_peak_offset_mv"
echo "isource_peak_ma = $&isource_peak_ma"
alter @Vinj_udpeak[acmag] = 1
ac dec 40 1k 3g
wrdata stab_ud_peak_v.txt v(rail_udpeak) v(ud_vdd_peak) i(Vinj_udpeak)
.endc
.end
