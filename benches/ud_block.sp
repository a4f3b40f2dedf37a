dr_ud block bench: wake from EN, idle held by the servo, source current at -40 mV

* RAIL AND SUPPLIES
* The rail is stiff here. It holds at vdd while the UD wakes and settles, then falls 40 mV in
* 1 ns at 300 ns. The measure times in the control section follow that instant.
Vrail rail 0 pwl(0 {vdd} 300n {vdd} 301n {vdd-0.04})
Vio vddio 0 {vddio}

* BIAS
Vibias_supply ibias_supply 0 {vdd}
Iibias ibias_supply ibias 10u
Rtest test 0 10k
* node A of the overshoot damper, which this bench leaves out
Vasense asense_source 0 0.68
Rasense asense_source asense 10k
xbias rail vddio 0 ibias en test vbp vbn enb asense vbpu vbnu ibstep ready vfloor dr_bias
Cload_vbp vbp 0 1p
Cload_vbn vbn 0 1p
Cload_vfloor vfloor 0 50f
Cload_ready ready 0 5f
Rload_ibstep ibstep 0 10k
Cwire_vbpu vbpu 0 20f
Cwire_vbnu vbnu 0 20f

* BLEED OFFSET
* 0.2 uA into VBNU raises the bleed by about 4 uA, as a mismatch of the bleed diode would, so
* the idle printed below shows the servo removing it.
Ioffset 0 vbnu pwl(0 0 10n 0 10.1n 0.2u)

* UNDERSHOOT DAMPER
* EN rises at 10 ns, so the pre-charge and the servo's fast phase run in the record.
Ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rdrive_en en_source en 1k
Cpin_en en 0 5f
Vmeas_vdd rail vdd_ud 0
Vmeas_vddio vddio vddio_ud 0
xud vddio_ud vdd_ud 0 en vbpu vbnu dr_ud

.options klu
.tran 50p 310n 0 50p

.control
set num_threads=1
save i(Vmeas_vdd) i(Vmeas_vddio)
run
meas tran ivdd_wake avg i(Vmeas_vdd) from=45n to=50n
meas tran ivddio_wake avg i(Vmeas_vddio) from=45n to=50n
meas tran ivdd_idle avg i(Vmeas_vdd) from=250n to=300n
meas tran ivddio_idle avg i(Vmeas_vddio) from=250n to=300n
meas tran ivdd_step find i(Vmeas_vdd) at=303n

* The UD's current into the rail is the negative of what its VDD pin draws.
let isource_40mv_ma = (ivdd_idle - ivdd_step) * 1000
let ud_idle_ua = ivddio_idle * 1e6
let ud_wake_ua = ivddio_wake * 1e6
let iq_ud_ua = (abs(ivdd_idle) + abs(ivddio_idle)) * 1e6
let ivdd_ud_ua = ivdd_idle * 1e6
echo "isource_40mv_ma = $&isource_40mv_ma"
echo "ud_idle_ua = $&ud_idle_ua"
echo "ud_wake_ua = $&ud_wake_ua"
echo "iq_ud_ua = $&iq_ud_ua"
echo "ivdd_ud_ua = $&ivdd_ud_ua"
.endc
.end
