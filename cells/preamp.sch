v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=outn}
C {lab_pin.sym} 220 -50 0 0 {name=l0_D sig_type=std_logic lab=outn}
N 180 0 160 0 {lab=inp}
C {lab_pin.sym} 160 0 0 0 {name=l0_G sig_type=std_logic lab=inp}
N 220 30 220 50 {lab=tail}
C {lab_pin.sym} 220 50 0 0 {name=l0_S sig_type=std_logic lab=tail}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l0_B sig_type=std_logic lab=vss}
T {w/l: gain near 6 with small input cap for high coupling} 160 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -30 520 -50 {lab=outp}
C {lab_pin.sym} 520 -50 0 0 {name=l1_D sig_type=std_logic lab=outp}
N 480 0 460 0 {lab=inn}
C {lab_pin.sym} 460 0 0 0 {name=l1_G sig_type=std_logic lab=inn}
N 520 30 520 50 {lab=tail}
C {lab_pin.sym} 520 50 0 0 {name=l1_S sig_type=std_logic lab=tail}
N 520 0 540 0 {lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l1_B sig_type=std_logic lab=vss}
T {w: matched to M1, separate instance} 460 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3
l=1u
w=28u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -30 820 -50 {lab=tail}
C {lab_pin.sym} 820 -50 0 0 {name=l2_D sig_type=std_logic lab=tail}
N 780 0 760 0 {lab=vbn}
C {lab_pin.sym} 760 0 0 0 {name=l2_G sig_type=std_logic lab=vbn}
N 820 30 820 50 {lab=vss}
C {lab_pin.sym} 820 50 0 0 {name=l2_S sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l2_B sig_type=std_logic lab=vss}
T {w: 28u for about 75 uA at tt, keeps the pair saturated at 0.8 V input} 760 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R1
w=0.5u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1100 -30 1100 -50 {lab=vdd}
C {lab_pin.sym} 1100 -50 0 0 {name=l3_P sig_type=std_logic lab=vdd}
N 1100 30 1100 50 {lab=outn}
C {lab_pin.sym} 1100 50 0 0 {name=l3_M sig_type=std_logic lab=outn}
T {l: 26u, about 13.5 kOhm for gain 5 to 6 above 300 MHz} 1060 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2
w=0.5u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -30 1400 -50 {lab=vdd}
C {lab_pin.sym} 1400 -50 0 0 {name=l4_P sig_type=std_logic lab=vdd}
N 1400 30 1400 50 {lab=outp}
C {lab_pin.sym} 1400 50 0 0 {name=l4_M sig_type=std_logic lab=outp}
T {matched to R1} 1360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
N 1700 -30 1700 -50 {lab=tail}
C {lab_pin.sym} 1700 -50 0 0 {name=l5_c0 sig_type=std_logic lab=tail}
N 1700 30 1700 50 {lab=vss}
C {lab_pin.sym} 1700 50 0 0 {name=l5_c1 sig_type=std_logic lab=vss}
T {tail node wiring} 1660 75 0 0 0.2 0.2 {}
