reference ripple at code 128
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

* drive code 128, pwm low for 8 of every 16 cycles
* The pattern starts halfway into a high half-period, so the triangle on
* the first filter node is centred on the preset level.
vpat pat 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
xdrv pwm pat vdd 0 sg13g2_buf_4

xref pwm vrefh vrefl vbp vref vdd vddh 0 reference

* load both sampling capacitors behind closed switches
xswp topp vddh vref 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xswn topn vddh vref 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xcp topp 0 cap_cmim w=10e-6 l=10e-6 m=1
xcn topn 0 cap_cmim w=10e-6 l=10e-6 m=1

* preset the filter at the code level
.param preset=0.6
.ic v(xref.xfilt.mid)={preset} v(xref.filtered)={preset}
.option method=gear reltol=1e-4

.control
set num_threads=1

* find the level from the mean at the inverter output
save xref.square
tran 0.5n 1u
meas tran level avg v(xref.square) from=0.36u to=1u
set level = "$&level"
alterparam preset = $level
reset
destroy all

* run again from that level and measure two periods after 1 us
save vref
tran 0.5n 2.32u
meas tran vmax max v(vref) from=1.04u to=2.32u
meas tran vmin min v(vref) from=1.04u to=2.32u
meas tran vmean avg v(vref) from=1.04u to=2.32u
let pp = (vmax - vmin)*1e3
echo "pp_mv = $&pp"
echo "mean_v = $&vmean"
echo "preset_v = $level"
.endc
.end
