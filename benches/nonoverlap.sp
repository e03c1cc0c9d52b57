nonoverlap: ph1 and ph2 at the switch gates behind the level shifters
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* set the supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* drive the controller phases on the 2.5 ns tick grid, 20 ticks a point, edges centred on the tick
.param tick=2.5n edge=50p
vph1 sph1 0 pulse(0 {vdd} {1*tick-edge/2} {edge} {edge} {14*tick-edge} {20*tick})
vph2 sph2 0 pulse(0 {vdd} {16*tick-edge/2} {edge} {edge} {4*tick-edge} {20*tick})
vsmp ssmp 0 pulse(0 {vdd} {1*tick-edge/2} {edge} {edge} {13*tick-edge} {20*tick})
vrst2 srst2 0 pulse(0 {vdd} {1*tick-edge/2} {edge} {edge} {11*tick-edge} {20*tick})
vrst3 srst3 0 pulse(0 {vdd} {1*tick-edge/2} {edge} {edge} {12*tick-edge} {20*tick})

* buffer them with kit cells on vdd
xdph1 iph1 sph1 vdd 0 sg13g2_buf_2
xdph2 iph2 sph2 vdd 0 sg13g2_buf_2
xdsmp ismp ssmp vdd 0 sg13g2_buf_2
xdrst2 irst2 srst2 vdd 0 sg13g2_buf_2
xdrst3 irst3 srst3 vdd 0 sg13g2_buf_2

* shift them to vddh
xph1 iph1 ph1 vdd vddh 0 lshv
xph2 iph2 ph2 vdd vddh 0 lshv
xsmp ismp smp vdd vddh 0 lshv
xrst2 irst2 rst2 vdd vddh 0 lshv
xrst3 irst3 rst3 vdd vddh 0 lshv

* load each line with the two switch gates it drives in the core
vmid vmid 0 0.6
xs1a vmid ph1 vmid 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xs1b vmid ph1 vmid 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xs2a vmid ph2 vmid 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xs2b vmid ph2 vmid 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xs3a vmid smp vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs3b vmid smp vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs4a vmid rst2 vmid 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs4b vmid rst2 vmid 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs5a vmid rst3 vmid 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs5b vmid rst3 vmid 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* add the wiring of the extracted core on these nets, with ph1 and ph2 coupled
cw_ph1 ph1 0 1.86f
cw_ph2 ph2 0 2.36f
cw_ph12 ph1 ph2 1.30f
cw_smp smp 0 1.47f
cw_rst2 rst2 0 1.56f
cw_rst3 rst3 0 1.57f

* add the routes at the skimpass level
xw_ph1 ph1 0 cparasitic C=10f
xw_ph2 ph2 0 cparasitic C=10f
xw_smp smp 0 cparasitic C=10f
xw_rst2 rst2 0 cparasitic C=10f
xw_rst3 rst3 0 cparasitic C=10f

.control
set num_threads=1
save vdd vddh iph1 iph2 ismp irst2 irst3 ph1 ph2 smp rst2 rst3
set failed = 0

echo "running three points of 50 ns"
tran 5p 160n

* check that every switch gate swings rail to rail
let vin_half = vecmax(v(vdd))/2
let vout_half = vecmax(v(vddh))/2
foreach line ph1 ph2 smp rst2 rst3
  let top = vecmax(v($line))
  let bottom = vecmin(v($line))
  if top < 0.9*vecmax(v(vddh))
    echo "error: $line reached only $&top V"
    set failed = 1
  end
  if bottom > 0.05
    echo "error: $line never fell below $&bottom V"
    set failed = 1
  end
end

* measure the gaps at 0.3 V, from ph1 falling to ph2 rising and from ph2 falling to the next ph1 rising
echo "measuring the gaps at 0.3 V"
let nonoverlap_ns = 1e3
foreach k 1 2 3
  let next = $k + 1
  let t_ph1_fall = -1
  let t_ph2_rise = -1
  let t_ph2_fall = -1
  let t_ph1_rise = -1
  meas tran t_ph1_fall when v(ph1)=0.3 fall=$k
  meas tran t_ph2_rise when v(ph2)=0.3 rise=$k
  meas tran t_ph2_fall when v(ph2)=0.3 fall=$k
  meas tran t_ph1_rise when v(ph1)=0.3 rise=$&next
  if t_ph1_fall < 0 | t_ph2_rise < 0 | t_ph2_fall < 0 | t_ph1_rise < 0
    echo "error: a 0.3 V crossing is missing in point $k"
    set failed = 1
  else
    let gap_a = (t_ph2_rise - t_ph1_fall)*1e9
    let gap_b = (t_ph1_rise - t_ph2_fall)*1e9
    echo "point $k: ph1 off to ph2 on $&gap_a ns, ph2 off to ph1 on $&gap_b ns"
    if gap_a < nonoverlap_ns
      let nonoverlap_ns = gap_a
    end
    if gap_b < nonoverlap_ns
      let nonoverlap_ns = gap_b
    end
  end
end

* report the last point's edges at 0.3 V from their ticks
if $failed = 0
  let ph1_fall_ns = t_ph1_fall*1e9 - 137.5
  let ph2_rise_ns = t_ph2_rise*1e9 - 140
  let ph2_fall_ns = t_ph2_fall*1e9 - 150
  let ph1_rise_ns = t_ph1_rise*1e9 - 152.5
  echo "ph1_fall_ns = $&ph1_fall_ns"
  echo "ph2_rise_ns = $&ph2_rise_ns"
  echo "ph2_fall_ns = $&ph2_fall_ns"
  echo "ph1_rise_ns = $&ph1_rise_ns"
end

* measure the level shifter delays, 50 % in to 50 % out, on the second point
echo "measuring the level shifter delays"
let rise_ns = 0
let fall_ns = 0
foreach line ph1 ph2 smp rst2 rst3
  let d_rise = -1
  let d_fall = -1
  meas tran d_rise trig v(i$line) val=$&vin_half rise=2 targ v($line) val=$&vout_half rise=2
  meas tran d_fall trig v(i$line) val=$&vin_half fall=2 targ v($line) val=$&vout_half fall=2
  if d_rise < 0 | d_fall < 0
    echo "error: no delay measured on $line"
    set failed = 1
  else
    let d_rise = d_rise*1e9
    let d_fall = d_fall*1e9
    echo "$line: rise $&d_rise ns, fall $&d_fall ns"
    if d_rise > rise_ns
      let rise_ns = d_rise
    end
    if d_fall > fall_ns
      let fall_ns = d_fall
    end
  end
end

if $failed = 0
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "nonoverlap_ns = $&nonoverlap_ns"
else
  echo "error: nonoverlap_ns not measured"
end
.endc
.end
