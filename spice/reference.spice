* skimpass duty-cycle reference
.subckt reference pwm vrefh vrefl vbp vref vddh vss

* inverter, filter and buffer
xinv pwm square vrefh vrefl vss refinv
xfilt square filtered vss reffilt
xbuf filtered vref vbp vddh vss refbuf

* estimated wire loads
xwpwm pwm vss cparasitic c=10f
xwsquare square vss cparasitic c=15f
xwfiltered filtered vss cparasitic c=10f
xwvbp vbp vss cparasitic c=30f
xwvref vref vss cparasitic c=60f
.ends
