reference buffer loop gain
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddh={vddh}
vh vddh 0 {vddh}
vd vdd 0 {vdd}

* buffer bias from the bias cell and the 10 uA bench current
ibias vdd ibias 10u
cibias ibias 0 1p
xbias ibias vbn vbp vcm vcm2 vcm3 vdd vddh 0 bias

* pwm held high or low through kit buffers
xpwmhi pwmhi vdd vdd 0 sg13g2_buf_2
xpwmlo pwmlo 0 vdd 0 sg13g2_buf_2

* Each level drives the rail that the inverter passes, so the conducting device has
* a real gate drive: pwm high passes vrefl through the NMOS, pwm low vrefh through the PMOS.
vrhlo rhlo 0 1.0
vrllo rllo 0 dc 0.2 ac 1
xreflo pwmhi rhlo rllo vbp outlo vdd vddh 0 reference
vrhmid rhmid 0 1.0
vrlmid rlmid 0 dc 0.6 ac 1
xrefmid pwmhi rhmid rlmid vbp outmid vdd vddh 0 reference
vrhhi rhhi 0 dc 1.0 ac 1
vrlhi rlhi 0 0.2
xrefhi pwmlo rhhi rlhi vbp outhi vdd vddh 0 reference

* one sampling capacitor behind its switch on each output
xrlo outlo slo 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
xclo slo 0 cap_cmim w=10e-6 l=10e-6 m=1
xrmid outmid smid 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
xcmid smid 0 cap_cmim w=10e-6 l=10e-6 m=1
xrhi outhi shi 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
xchi shi 0 cap_cmim w=10e-6 l=10e-6 m=1

.control
set num_threads=1
save outlo outmid outhi xreflo.filtered xrefmid.filtered xrefhi.filtered vh#branch
op
let levello = v(outlo)
let levelmid = v(outmid)
let levelhi = v(outhi)
echo "stability: outputs at $&levello, $&levelmid and $&levelhi V"

* report the power of one buffer without the bias diode
let power = (-i(vh) - 10u)/3*vddh*1e3
echo "power_mw = $&power"

ac dec 40 10 1e9

* H is the buffer output over its own input node; with unity feedback T = H / (1 - H)
let hlo = v(outlo)/v(xreflo.filtered)
let hmid = v(outmid)/v(xrefmid.filtered)
let hhi = v(outhi)/v(xrefhi.filtered)
let tlo = hlo/(1 - hlo)
let tmid = hmid/(1 - hmid)
let thi = hhi/(1 - hhi)
let dblo = db(tlo)
let dbmid = db(tmid)
let dbhi = db(thi)
let phlo = 180 + 180/pi*cph(tlo)
let phmid = 180 + 180/pi*cph(tmid)
let phhi = 180 + 180/pi*cph(thi)

* A failed measure keeps the value set here, which the check below catches.
let gain_db_0v2 = -999
let gain_db_0v6 = -999
let gain_db_1v0 = -999
let ugf_0v2 = -1
let ugf_0v6 = -1
let ugf_1v0 = -1
let pm_deg_0v2 = -999
let pm_deg_0v6 = -999
let pm_deg_1v0 = -999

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

* check every measure
let failed = (gain_db_0v2 eq -999) + (gain_db_0v6 eq -999) + (gain_db_1v0 eq -999)
let failed = failed + (ugf_0v2 eq -1) + (ugf_0v6 eq -1) + (ugf_1v0 eq -1)
let failed = failed + (pm_deg_0v2 eq -999) + (pm_deg_0v6 eq -999) + (pm_deg_1v0 eq -999)

* print the worst of the three
if failed > 0
  echo "stability: $&failed measures failed, no figures printed"
else
  let pm = min(pm_deg_0v2, min(pm_deg_0v6, pm_deg_1v0))
  let gain = min(gain_db_0v2, min(gain_db_0v6, gain_db_1v0))
  let ugf = min(ugf_0v2, min(ugf_0v6, ugf_1v0))/1e6
  echo "phase_margin_deg = $&pm"
  echo "ugf_mhz = $&ugf"
  echo "dc_gain_db = $&gain"
end
.endc
.end
