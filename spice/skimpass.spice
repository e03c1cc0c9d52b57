* skimpass analog top

.subckt skimpass vin vrefh vrefl ibias pwm ph1 ph2 smp rst2 rst3 latch dout vref vdd vddh vss

* bias
xbias ibias vbn vbp_h vcm vcm2 vcm3 vdd vddh vss bias

* duty-cycle reference
xref pwm vrefh vrefl vbp_h vref vdd vddh vss reference

* switch drive
xls_ph1 ph1 ph1_h vdd vddh vss lshv
xls_ph2 ph2 ph2_h vdd vddh vss lshv
xls_smp smp smp_h vdd vddh vss lshv
xls_rst2 rst2 rst2_h vdd vddh vss lshv
xls_rst3 rst3 rst3_h vdd vddh vss lshv

* comparator core
xcore vin vref ph1_h ph2_h smp_h rst2_h rst3_h latch dout vbn vcm vcm2 vcm3 vdd vss core

* wire loads of the routes between the blocks: pwm from the controller, the reference
* to the core, the switch-drive lines and the bias lines
xw_pwm pwm vss cparasitic C=10f
xw_vref vref vss cparasitic C=40f
xw_ph1 ph1_h vss cparasitic C=10f
xw_ph2 ph2_h vss cparasitic C=10f
xw_smp smp_h vss cparasitic C=10f
xw_rst2 rst2_h vss cparasitic C=10f
xw_rst3 rst3_h vss cparasitic C=10f
xw_vbn vbn vss cparasitic C=10f
xw_vbp vbp_h vss cparasitic C=20f
xw_vcm vcm vss cparasitic C=10f
xw_vcm2 vcm2 vss cparasitic C=10f
xw_vcm3 vcm3 vss cparasitic C=10f

.ends skimpass
