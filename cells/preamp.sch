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
w=4u
ng=1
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
T {w/l: two 4u units a side, gain near 6 with small input cap for high coupling} 160 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M4
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -330 220 -350 {lab=outn}
C {lab_pin.sym} 220 -350 0 0 {name=l10_D sig_type=std_logic lab=outn}
N 180 -300 160 -300 {lab=inp}
C {lab_pin.sym} 160 -300 0 0 {name=l10_G sig_type=std_logic lab=inp}
N 220 -270 220 -250 {lab=tail}
C {lab_pin.sym} 220 -250 0 0 {name=l10_S sig_type=std_logic lab=tail}
N 220 -300 240 -300 {lab=vss}
C {lab_pin.sym} 240 -300 0 1 {name=l10_B sig_type=std_logic lab=vss}
T {second unit of M1, its own mismatch draw} 160 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.2u
w=4u
ng=1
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
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M5
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -330 520 -350 {lab=outp}
C {lab_pin.sym} 520 -350 0 0 {name=l11_D sig_type=std_logic lab=outp}
N 480 -300 460 -300 {lab=inn}
C {lab_pin.sym} 460 -300 0 0 {name=l11_G sig_type=std_logic lab=inn}
N 520 -270 520 -250 {lab=tail}
C {lab_pin.sym} 520 -250 0 0 {name=l11_S sig_type=std_logic lab=tail}
N 520 -300 540 -300 {lab=vss}
C {lab_pin.sym} 540 -300 0 1 {name=l11_B sig_type=std_logic lab=vss}
T {second unit of M2} 460 -225 0 0 0.2 0.2 {}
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
l=12.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1100 -30 1100 -50 {lab=vdd}
C {lab_pin.sym} 1100 -50 0 0 {name=l3_P sig_type=std_logic lab=vdd}
N 1100 30 1100 50 {lab=mid1}
C {lab_pin.sym} 1100 50 0 0 {name=l3_M sig_type=std_logic lab=mid1}
T {l: two 12.9u segments, about 13.5 kOhm for gain 5 to 6 above 300 MHz} 1060 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=R3
w=0.5u
l=12.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1100 -330 1100 -350 {lab=mid1}
C {lab_pin.sym} 1100 -350 0 0 {name=l12_P sig_type=std_logic lab=mid1}
N 1100 -270 1100 -250 {lab=outn}
C {lab_pin.sym} 1100 -250 0 0 {name=l12_M sig_type=std_logic lab=outn}
T {second segment of R1, interdigitated with R2} 1060 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2
w=0.5u
l=12.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -30 1400 -50 {lab=vdd}
C {lab_pin.sym} 1400 -50 0 0 {name=l4_P sig_type=std_logic lab=vdd}
N 1400 30 1400 50 {lab=mid2}
C {lab_pin.sym} 1400 50 0 0 {name=l4_M sig_type=std_logic lab=mid2}
T {matched to R1} 1360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=R4
w=0.5u
l=12.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -330 1400 -350 {lab=mid2}
C {lab_pin.sym} 1400 -350 0 0 {name=l13_P sig_type=std_logic lab=mid2}
N 1400 -270 1400 -250 {lab=outp}
C {lab_pin.sym} 1400 -250 0 0 {name=l13_M sig_type=std_logic lab=outp}
T {second segment of R2} 1360 -225 0 0 0.2 0.2 {}
