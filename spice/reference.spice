* skimpass duty-cycle reference
.subckt reference pwm vrefh vrefl vbp vref vdd vddh vss

* pwm driver, inverter, filter and buffer
xdrv pwm drive vdd vss pwmdrv
xinv drive square vrefh vrefl vss refinv
xfilt square filtered vss reffilt
xbuf filtered vref vbp vddh vss refbuf

* estimated wire loads
xwpwm pwm vss cparasitic c=10f
xwdrive drive vss cparasitic c=10f
xwsquare square vss cparasitic c=15f
xwfiltered filtered vss cparasitic c=10f
xwvbp vbp vss cparasitic c=30f
xwvref vref vss cparasitic c=60f
.ends
