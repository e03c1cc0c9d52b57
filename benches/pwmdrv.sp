pwm driver delays inside the reference
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bench rails
vd vdd 0 {vdd}
vh vddh 0 {vddh}
vrh vrefh 0 1.0
vrl vrefl 0 0.2

* buffer bias from the bias cell
ibias vdd ibias 10u
cibias ibias 0 1p
xbias ibias vbn vbp vcm vcm2 vcm3 vdd vddh 0 bias

* pwm at code 128 from a controller output cell
vpat pat 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xsrc pwm pat vdd 0 sg13g2_buf_2
xref pwm vrefh vrefl vbp vref vdd vddh 0 reference
.ic v(xref.xfilt.mid)=0.6 v(xref.filtered)=0.6

.control
set num_threads=1
save vdd pwm xref.drive xref.square
tran 2p 32n

* third pulse, after the start-up edges
meas tran tin_r when v(pwm)={vdd/2} rise=3
meas tran tin_f when v(pwm)={vdd/2} fall=3
meas tran tdrv_r when v(xref.drive)={vdd/2} rise=3
meas tran tdrv_f when v(xref.drive)={vdd/2} fall=3
meas tran tsq_r when v(xref.square)=0.6 rise=3
meas tran tsq_f when v(xref.square)=0.6 fall=3

* driver delays and the extra high time that each pulse leaves at the inverter output
let rise_ps = (tdrv_r - tin_r)*1e12
let fall_ps = (tdrv_f - tin_f)*1e12
let diff_ps = abs(rise_ps - fall_ps)
let square_high_ps = ((tsq_r - tin_f) - (tsq_f - tin_r))*1e12
let square_edge_ps = abs(square_high_ps)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_diff_ps = $&diff_ps"
echo "square_extra_ps = $&square_high_ps"
echo "square_edge_ps = $&square_edge_ps"
.endc
.end
