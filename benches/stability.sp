refbuf loop gain
.csparam vddh={vddh}
vh vddh 0 {vddh}

vd vdd 0 {vdd}

* buffer bias from the bias cell and the 10 uA bench current
ibias vdd ibias 10u
cibias ibias 0 1p
xbias ibias vbn vbp vcm vcm2 vcm3 vdd vddh 0 bias

* buffers at the bottom, middle and top of the range
vlo lo 0 dc 0.2 ac 1
vmid mid 0 dc 0.6 ac 1
vhi hi 0 dc 1.0 ac 1
xblo lo outlo vbp vddh 0 refbuf
xbmid mid outmid vbp vddh 0 refbuf
xbhi hi outhi vbp vddh 0 refbuf

* one sampling capacitor behind its switch on each output
xrlo outlo slo 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
xclo slo 0 cap_cmim w=10e-6 l=10e-6 m=1
xrmid outmid smid 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
xcmid smid 0 cap_cmim w=10e-6 l=10e-6 m=1
xrhi outhi shi 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
xchi shi 0 cap_cmim w=10e-6 l=10e-6 m=1

.control
set num_threads=1
save lo mid hi outlo outmid outhi vh#branch
op

* report the power of one buffer without the bias diode
let power = (-i(vh) - 10u)/3*vddh*1e3
echo "power_mw = $&power"

ac dec 40 10 1e9

* The feedback factor is exactly 1, so the loop gain follows from the closed loop as H / (1 - H).
let tlo = v(outlo)/(v(lo) - v(outlo))
let tmid = v(outmid)/(v(mid) - v(outmid))
let thi = v(outhi)/(v(hi) - v(outhi))
let dblo = db(tlo)
let dbmid = db(tmid)
let dbhi = db(thi)
let phlo = 180 + 180/pi*cph(tlo)
let phmid = 180 + 180/pi*cph(tmid)
let phhi = 180 + 180/pi*cph(thi)

* measure gain, crossover and margin
meas ac gain_db_0v2 find dblo at=10
meas ac gain_db_0v6 find dbmid at=10
meas ac gain_db_1v0 find dbhi at=10
meas ac ugf_0v2 when dblo=0
meas ac ugf_0v6 when dbmid=0
meas ac ugf_1v0 when dbhi=0
meas ac pm_deg_0v2 find phlo at=ugf_0v2
meas ac pm_deg_0v6 find phmid at=ugf_0v6
meas ac pm_deg_1v0 find phhi at=ugf_1v0

* print the worst of the three
let pm = min(pm_deg_0v2, min(pm_deg_0v6, pm_deg_1v0))
let gain = min(gain_db_0v2, min(gain_db_0v6, gain_db_1v0))
let ugf = min(ugf_0v2, min(ugf_0v6, ugf_1v0))/1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&gain"
.endc
.end
