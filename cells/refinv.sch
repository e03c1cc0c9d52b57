v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vrefh}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vrefl}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=vrefh}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=vrefh}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 30 20 50 {lab=out}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=out}
N 20 0 40 0 {lab=vrefh}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vrefh}
T {w: 314 Ohm at tt and 355 at ss_cold, within 600 Ohm of the NMOS at every corner} -60 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -30 260 -50 {lab=out}
C {lab_pin.sym} 260 -50 0 0 {name=l5 sig_type=std_logic lab=out}
N 220 0 200 0 {lab=in}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=in}
N 260 30 260 50 {lab=vrefl}
C {lab_pin.sym} 260 50 0 0 {name=l7 sig_type=std_logic lab=vrefl}
N 260 0 280 0 {lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {w: 8 um, as wide as the PMOS, because its source sits at vrefl and its gate drive is only 0.88 V at ss_cold; a narrower NMOS leaves the falling edge 46 ps late there} 180 70 0 0 0.15 0.15 {}
