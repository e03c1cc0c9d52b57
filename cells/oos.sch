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
C {ipin.sym} -200 160 0 0 {name=p5 lab=rst}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vcmx}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
N 200 -30 200 -50 {lab=outp}
C {lab_pin.sym} 200 -50 0 0 {name=l0_c0 sig_type=std_logic lab=outp}
N 200 30 200 50 {lab=inp}
C {lab_pin.sym} 200 50 0 0 {name=l0_c1 sig_type=std_logic lab=inp}
T {200 fF, couples 0.86 of the swing into the next input} 160 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
N 500 -30 500 -50 {lab=outn}
C {lab_pin.sym} 500 -50 0 0 {name=l1_c0 sig_type=std_logic lab=outn}
N 500 30 500 50 {lab=inn}
C {lab_pin.sym} 500 50 0 0 {name=l1_c1 sig_type=std_logic lab=inn}
T {200 fF, matched to C1, bottom plate on the driven side} 460 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -30 820 -50 {lab=outp}
C {lab_pin.sym} 820 -50 0 0 {name=l2_D sig_type=std_logic lab=outp}
N 780 0 760 0 {lab=rst}
C {lab_pin.sym} 760 0 0 0 {name=l2_G sig_type=std_logic lab=rst}
N 820 30 820 50 {lab=vcmx}
C {lab_pin.sym} 820 50 0 0 {name=l2_S sig_type=std_logic lab=vcmx}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l2_B sig_type=std_logic lab=vss}
T {w: small, rst injection mismatch is offset} 760 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 -30 1120 -50 {lab=outn}
C {lab_pin.sym} 1120 -50 0 0 {name=l3_D sig_type=std_logic lab=outn}
N 1080 0 1060 0 {lab=rst}
C {lab_pin.sym} 1060 0 0 0 {name=l3_G sig_type=std_logic lab=rst}
N 1120 30 1120 50 {lab=vcmx}
C {lab_pin.sym} 1120 50 0 0 {name=l3_S sig_type=std_logic lab=vcmx}
N 1120 0 1140 0 {lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l3_B sig_type=std_logic lab=vss}
T {w: equal to M1} 1060 75 0 0 0.2 0.2 {}
