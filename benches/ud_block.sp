dr_ud block bench: source current at -40 mV, idle draw and leakage

* RAIL AND SUPPLIES
* The rail is stiff here. It holds at vdd while the UD settles, then falls 40 mV in 1 ns at
* 300 ns. The measure times in the control section follow that instant.
Vrail rail 0 pwl(0 {vdd} 300n {vdd} 301n {vdd-0.04})
Vio vddio 0 {vddio}

* ENABLED COPY
Ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rdrive_en en_source en 1k
Cpin_en en 0 5f
Vmeas_vdd rail vdd_on 0
Vmeas_vddio vddio vddio_on 0
xud vddio_on vdd_on 0 en vbpu vbnu dr_ud
Cwire_vbpu vbpu 0 20f
Cwire_vbnu vbnu 0 20f
* Bias stand-in: 10 uA out of VBPU and into VBNU while EN is high, as the bias block does.
Gbias_vbpu vbpu 0 en_source 0 {10u/vdd}
Gbias_vbnu 0 vbnu en_source 0 {10u/vdd}

* DISABLED COPY
Ven_off en_off_source 0 0
Rdrive_en_off en_off_source en_off 1k
Vmeas_vdd_off rail vdd_off 0
Vmeas_vddio_off vddio vddio_off 0
xud_off vddio_off vdd_off 0 en_off vbpu_off vbnu_off dr_ud
Cwire_vbpu_off vbpu_off 0 20f
Cwire_vbnu_off vbnu_off 0 20f

.tran 50p 320n 0 50p

.control
set num_threads=1
save i(Vmeas_vdd) i(Vmeas_vddio) i(Vmeas_vdd_off) i(Vmeas_vddio_off)
run
meas tran ivdd_idle avg i(Vmeas_vdd) from=200n to=300n
meas tran ivddio_idle avg i(Vmeas_vddio) from=200n to=300n
meas tran ivdd_step find i(Vmeas_vdd) at=303n
meas tran ivdd_off avg i(Vmeas_vdd_off) from=200n to=300n
meas tran ivddio_off avg i(Vmeas_vddio_off) from=200n to=300n
* The UD's current into the rail is the negative of what its VDD pin draws.
let isource_40mv_ma = (ivdd_idle - ivdd_step) * 1000
let iq_ud_ua = (abs(ivdd_idle) + abs(ivddio_idle)) * 1e6
let ivdd_ud_ua = ivdd_idle * 1e6
let ivddio_ud_ua = ivddio_idle * 1e6
let ileak_ud_ua = (abs(ivdd_off) + abs(ivddio_off)) * 1e6
let ileak_vdd_ua = ivdd_off * 1e6
let ileak_vddio_ua = ivddio_off * 1e6
echo "isource_40mv_ma = $&isource_40mv_ma"
echo "iq_ud_ua = $&iq_ud_ua"
echo "ivdd_ud_ua = $&ivdd_ud_ua"
echo "ivddio_ud_ua = $&ivddio_ud_ua"
echo "ileak_ud_ua = $&ileak_ud_ua"
echo "ileak_vdd_ua = $&ileak_vdd_ua"
echo "ileak_vddio_ua = $&ileak_vddio_ua"
.endc
.end
