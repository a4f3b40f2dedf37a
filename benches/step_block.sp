step generator block bench
* SUPPLIES
Vrail rail 0 {vdd}
Vleak leakrail 0 {vdd}
Vlow lowrail 0 1.55
Vhigh highrail 0 2.0
Vac acrail 0 dc {vdd} ac 1

* BIAS
Ibstep 0 ibstep 20u
Iblow 0 ibstep_low 20u
Ibhigh 0 ibstep_high 20u
Iback 0 ibstep_ac 20u

* STEP DRIVE
Vbit0 drive0 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0)
Vbits drives 0 pwl(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0)
Rbit0 drive0 step0 1k
Rbit1 drives step1 1k
Rbit2 drives step2 1k
Rbit3 drives step3 1k
Vlowbits drivelow 0 pwl(0 0 50n 0 50.1n 1.55)
Vhighbits drivehigh 0 pwl(0 0 50n 0 50.1n 2.0)
Rlow3 drivelow steplow 1k
Rhigh3 drivehigh stephigh 1k
Vacbits acbits 0 {vdd}

* BLOCKS
Xstep rail 0 ibstep step3 step2 step1 step0 dr_step
Xleak leakrail 0 ibstep_leak 0 0 0 0 dr_step
Xlow lowrail 0 ibstep_low steplow steplow steplow steplow dr_step
Xhigh highrail 0 ibstep_high stephigh stephigh stephigh stephigh dr_step
Xac acrail 0 ibstep_ac acbits acbits acbits acbits dr_step

.control
set num_threads=1
save i(vrail) i(vleak) i(vlow) i(vhigh) i(vac)
tran 5p 100n 0 20p
let sink = -i(vrail)
meas tran base avg sink from=40n to=48n
meas tran lsb avg sink from=20n to=29n
meas tran full avg sink from=65n to=79n
let lsb_ma = (lsb - base) * 1e3
let full_ma = (full - base) * 1e3
let level10 = base + 0.1 * (full - base)
let level90 = base + 0.9 * (full - base)
meas tran rise10 when sink=$&level10 rise=1 from=49n
meas tran rise90 when sink=$&level90 rise=1 from=49n
meas tran fall90 when sink=$&level90 fall=1 from=79n
meas tran fall10 when sink=$&level10 fall=1 from=79n
let rise_ns = (rise90 - rise10) * 1e9
let fall_ns = (fall10 - fall90) * 1e9
let leak = -i(vleak)
meas tran leakavg avg leak from=90n to=100n
let ileak_ua = leakavg * 1e6
let lowsink = -i(vlow)
let highsink = -i(vhigh)
meas tran lowbase avg lowsink from=40n to=48n
meas tran lowfull avg lowsink from=65n to=79n
meas tran highbase avg highsink from=40n to=48n
meas tran highfull avg highsink from=65n to=79n
let full_1v55_ma = (lowfull - lowbase) * 1e3
let full_2v00_ma = (highfull - highbase) * 1e3
print lsb_ma full_ma rise_ns fall_ns ileak_ua full_1v55_ma full_2v00_ma
ac lin 1 120meg 120meg
let gac_ms = real(-i(vac)) * 1e3
print gac_ms
.endc
.end
