* skimpass duty-cycle reference
.subckt reference pwm vrefh vrefl vbp vref vdd vddh vss

* pwm driver, inverter, filter and buffer
xdrv pwm drive vdd vss pwmdrv
xinv drive square vrefh vrefl vss refinv
xfilt square filtered vss reffilt
xbuf filtered vref vbp vddh vss refbuf
.ends
