startup: lshv switch gates while vdd is absent
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* case settings, changed by alterparam between runs
* vdd falls in 100 ns in case 3. A 10 ns fall leaves a high gate high for about 5 ns
* after vdd passes 0.2 V, because the weak vdd detector node charges slowly.
.param tramp=1u hstart=0 vddon=0 toff=520n tfall=100n
.param vddh0={hstart*vddh} vdd0={vddon*vdd}

* supplies
vddh vddh 0 pwl(0 {vddh0} 10n {vddh0} {10n+tramp} {vddh})
vdd vdd 0 pwl(0 {vdd0} {toff} {vdd0} {toff+tfall} 0)
vss vss 0 0

* controller phases at 20 MS/s, 2.5 ns ticks
vph1 sph1 0 pulse(0 {vdd0} 2.5n 100p 100p 35n 50n 20)
vph2 sph2 0 pulse(0 {vdd0} 40n 100p 100p 10n 50n 20)
vsmp ssmp 0 pulse(0 {vdd0} 2.5n 100p 100p 32.5n 50n 20)
vrst2 srst2 0 pulse(0 {vdd0} 2.5n 100p 100p 27.5n 50n 20)
vrst3 srst3 0 pulse(0 {vdd0} 2.5n 100p 100p 30n 50n 20)
rph1 sph1 dph1 1k
rph2 sph2 dph2 1k
rsmp ssmp dsmp 1k
rrst2 srst2 drst2 1k
rrst3 srst3 drst3 1k

* standard-cell drivers on vdd
xdph1 iph1 dph1 vdd vss sg13g2_buf_1
xdph2 iph2 dph2 vdd vss sg13g2_buf_1
xdsmp ismp dsmp vdd vss sg13g2_buf_1
xdrst2 irst2 drst2 vdd vss sg13g2_buf_1
xdrst3 irst3 drst3 vdd vss sg13g2_buf_1

* level shifters
xph1 iph1 ph1 vdd vddh vss lshv
xph2 iph2 ph2 vdd vddh vss lshv
xsmp ismp smp vdd vddh vss lshv
xrst2 irst2 rst2 vdd vddh vss lshv
xrst3 irst3 rst3 vdd vddh vss lshv

* switch gates of the core, two on each line, and wire
vmid vmid 0 0.6
xsa1 vmid ph1 vmid vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xsb1 vmid ph1 vmid vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xsa2 vmid ph2 vmid vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xsb2 vmid ph2 vmid vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xsa3 vmid smp vmid vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsb3 vmid smp vmid vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsa4 vmid rst2 vmid vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsb4 vmid rst2 vmid vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsa5 vmid rst3 vmid vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsb5 vmid rst3 vmid vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xw1 ph1 vss cparasitic c=10f
xw2 ph2 vss cparasitic c=10f
xw3 smp vss cparasitic c=10f
xw4 rst2 vss cparasitic c=10f
xw5 rst3 vss cparasitic c=10f

.control
set num_threads=1
save vdd vddh ph1 ph2 smp rst2 rst3
set failed = 0

* vdd counts as absent below 0.2 V, which is well under the vdd detector trip of every instance

* case 1: vddh ramps in 1 us, vdd held at 0
echo "running case 1: vddh ramp 1 us"
alterparam tramp=1u
alterparam hstart=0
alterparam vddon=0
reset
tran 1n 3u
let top = vecmax(v(vdd))
if top >= 0.2
  echo "error: vdd reached $&top V in case 1"
  set failed = 1
end
let g = v(ph1)
let g = g*(g ge v(ph2)) + v(ph2)*(g lt v(ph2))
let g = g*(g ge v(smp)) + v(smp)*(g lt v(smp))
let g = g*(g ge v(rst2)) + v(rst2)*(g lt v(rst2))
let g = g*(g ge v(rst3)) + v(rst3)*(g lt v(rst3))
let ramp_fast_max_v = -999
meas tran ramp_fast_max_v max g
if ramp_fast_max_v = -999
  echo "error: no maximum in case 1"
  set failed = 1
else
  echo "ramp_fast_max_v = $&ramp_fast_max_v"
  set fast_v = $&ramp_fast_max_v
end

* case 2: vddh ramps in 1 ms, vdd held at 0
echo "running case 2: vddh ramp 1 ms"
alterparam tramp=1m
reset
tran 100n 1.1m
let top = vecmax(v(vdd))
if top >= 0.2
  echo "error: vdd reached $&top V in case 2"
  set failed = 1
end
let g = v(ph1)
let g = g*(g ge v(ph2)) + v(ph2)*(g lt v(ph2))
let g = g*(g ge v(smp)) + v(smp)*(g lt v(smp))
let g = g*(g ge v(rst2)) + v(rst2)*(g lt v(rst2))
let g = g*(g ge v(rst3)) + v(rst3)*(g lt v(rst3))
let ramp_slow_max_v = -999
meas tran ramp_slow_max_v max g
if ramp_slow_max_v = -999
  echo "error: no maximum in case 2"
  set failed = 1
else
  echo "ramp_slow_max_v = $&ramp_slow_max_v"
  set slow_v = $&ramp_slow_max_v
end

* case 3: both rails up and toggling, then vdd switched off
echo "running case 3: vdd switched off under vddh"
alterparam tramp=1u
alterparam hstart=1
alterparam vddon=1
reset
tran 1n 1.5u
let g = v(ph1)
let g = g*(g ge v(ph2)) + v(ph2)*(g lt v(ph2))
let g = g*(g ge v(smp)) + v(smp)*(g lt v(smp))
let g = g*(g ge v(rst2)) + v(rst2)*(g lt v(rst2))
let g = g*(g ge v(rst3)) + v(rst3)*(g lt v(rst3))
let swing = -999
meas tran swing max g from=400n to=500n
let high = 0.9*vecmax(v(vddh))
if swing < high
  echo "error: the outputs did not reach vddh while vdd was present"
  set failed = 1
end
let t_absent = -999
meas tran t_absent when v(vdd)=0.2 fall=1
if t_absent = -999
  echo "error: vdd never fell below 0.2 V in case 3"
  set failed = 1
end
let vdd_off_max_v = -999
meas tran vdd_off_max_v max g from=$&t_absent to=1.5u
if vdd_off_max_v = -999
  echo "error: no maximum in case 3"
  set failed = 1
else
  echo "vdd_off_max_v = $&vdd_off_max_v"
  set off_v = $&vdd_off_max_v
end

* worst of the three
if $failed = 0
  let gate_max_v = $fast_v
  if $slow_v > gate_max_v
    let gate_max_v = $slow_v
  end
  if $off_v > gate_max_v
    let gate_max_v = $off_v
  end
  echo "gate_max_v = $&gate_max_v"
else
  echo "error: gate_max_v not measured"
end
.endc
.end
