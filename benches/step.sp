reference step from code 128 to code 129
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bench rails
vd vdd 0 {vdd}
vh vddh 0 {vddh}
vrh vrefh 0 1.0
vrl vrefl 0 0.2

* buffer bias from the bias cell and the 10 uA bench current, with the
* capacitance of its pad and line
ibias vdd ibias 10u
cibias ibias 0 1p
xbias ibias vbn vbp vcm vcm2 vcm3 vdd vddh 0 bias

* drive code 128, segments start at the falling pat edges
vpat pat 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)

* add the ninth low cycle of segment 0 from tswitch on (code 129)
* The extra pulse falls 0.5 ns early, so the gate sees no glitch at the
* pat edge and the merged edge comes from extra alone.
.param tswitch=2.03u
vextra extra 0 pulse({vdd} 0 {tswitch+19.5n} 50p 50p 2.95n 640n)
xgate merged pat extra vdd 0 sg13g2_and2_1
xdrv pwm merged vdd 0 sg13g2_buf_4

xref pwm vrefh vrefl vbp vref vdd vddh 0 reference

* load both sampling capacitors behind closed switches
xswp topp vddh vref 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xswn topn vddh vref 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xcp topp 0 cap_cmim w=10e-6 l=10e-6 m=1
xcn topn 0 cap_cmim w=10e-6 l=10e-6 m=1

* preset the filter at the code 128 level
.param preset=0.6
.ic v(xref.xfilt.mid)={preset} v(xref.filtered)={preset}

.control
set num_threads=1

* find the code 128 level from the mean at the inverter output
save xref.square
tran 0.5n 1u
meas tran level avg v(xref.square) from=0.35u to=0.99u
set level = "$&level"
alterparam preset = $level
reset
destroy all

* Keep the default trapezoidal rule here. Gear with reltol=1e-4 doubles
* the CPU time of this 62 us run and moves the level by under 0.1 mV.
save vref
tran 2n 62.03u 2.03u
meas tran final avg v(vref) from=61.39u to=62.03u
echo "final_v = $&final"
echo "switch_us = 2.03"
echo "preset_v = $level"

* write vref against the time from the code change
linearize vref
let delay = time - 2.03e-6
setscale delay
wrdata step.dat vref
.endc
.end
