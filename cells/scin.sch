v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {opin.sym} -200 80 0 0 {name=p3 lab=topp}
C {opin.sym} -200 120 0 0 {name=p4 lab=topn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ph1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=ph2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=smp}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vcm}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=C1
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 200 -630 200 -650 {lab=topp}
C {lab_pin.sym} 200 -650 0 0 {name=l20_c0 sig_type=std_logic lab=topp}
N 200 -570 200 -550 {lab=botp}
C {lab_pin.sym} 200 -550 0 0 {name=l20_c1 sig_type=std_logic lab=botp}
T {37.5 fF unit, four make the 150 fF p sample cap} 160 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=C2
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 500 -630 500 -650 {lab=topp}
C {lab_pin.sym} 500 -650 0 0 {name=l21_c0 sig_type=std_logic lab=topp}
N 500 -570 500 -550 {lab=botp}
C {lab_pin.sym} 500 -550 0 0 {name=l21_c1 sig_type=std_logic lab=botp}
T {unit of the common-centroid array} 460 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=C3
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 800 -630 800 -650 {lab=topp}
C {lab_pin.sym} 800 -650 0 0 {name=l22_c0 sig_type=std_logic lab=topp}
N 800 -570 800 -550 {lab=botp}
C {lab_pin.sym} 800 -550 0 0 {name=l22_c1 sig_type=std_logic lab=botp}
T {unit of the common-centroid array} 760 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -600 0 0 {name=C4
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 1100 -630 1100 -650 {lab=topp}
C {lab_pin.sym} 1100 -650 0 0 {name=l23_c0 sig_type=std_logic lab=topp}
N 1100 -570 1100 -550 {lab=botp}
C {lab_pin.sym} 1100 -550 0 0 {name=l23_c1 sig_type=std_logic lab=botp}
T {unit of the common-centroid array} 1060 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=C5
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 1400 -630 1400 -650 {lab=topn}
C {lab_pin.sym} 1400 -650 0 0 {name=l24_c0 sig_type=std_logic lab=topn}
N 1400 -570 1400 -550 {lab=botn}
C {lab_pin.sym} 1400 -550 0 0 {name=l24_c1 sig_type=std_logic lab=botn}
T {37.5 fF unit, four make the 150 fF n sample cap} 1360 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -600 0 0 {name=C6
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 1700 -630 1700 -650 {lab=topn}
C {lab_pin.sym} 1700 -650 0 0 {name=l25_c0 sig_type=std_logic lab=topn}
N 1700 -570 1700 -550 {lab=botn}
C {lab_pin.sym} 1700 -550 0 0 {name=l25_c1 sig_type=std_logic lab=botn}
T {unit of the common-centroid array} 1660 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -600 0 0 {name=C7
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 2000 -630 2000 -650 {lab=topn}
C {lab_pin.sym} 2000 -650 0 0 {name=l26_c0 sig_type=std_logic lab=topn}
N 2000 -570 2000 -550 {lab=botn}
C {lab_pin.sym} 2000 -550 0 0 {name=l26_c1 sig_type=std_logic lab=botn}
T {unit of the common-centroid array} 1960 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -600 0 0 {name=C8
model=cap_cmim
w=4.95u
l=4.95u
m=1
spiceprefix=X
}
N 2300 -630 2300 -650 {lab=topn}
C {lab_pin.sym} 2300 -650 0 0 {name=l27_c0 sig_type=std_logic lab=topn}
N 2300 -570 2300 -550 {lab=botn}
C {lab_pin.sym} 2300 -550 0 0 {name=l27_c1 sig_type=std_logic lab=botn}
T {unit of the common-centroid array} 2260 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -30 820 -50 {lab=vin}
C {lab_pin.sym} 820 -50 0 0 {name=l2_D sig_type=std_logic lab=vin}
N 780 0 760 0 {lab=ph1}
C {lab_pin.sym} 760 0 0 0 {name=l2_G sig_type=std_logic lab=ph1}
N 820 30 820 50 {lab=botp}
C {lab_pin.sym} 820 50 0 0 {name=l2_S sig_type=std_logic lab=botp}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l2_B sig_type=std_logic lab=vss}
T {w: 4u, track tau 0.6 ns at ss_cold with the 1 kOhm source} 760 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 -30 1120 -50 {lab=vref}
C {lab_pin.sym} 1120 -50 0 0 {name=l3_D sig_type=std_logic lab=vref}
N 1080 0 1060 0 {lab=ph1}
C {lab_pin.sym} 1060 0 0 0 {name=l3_G sig_type=std_logic lab=ph1}
N 1120 30 1120 50 {lab=botn}
C {lab_pin.sym} 1120 50 0 0 {name=l3_S sig_type=std_logic lab=botn}
N 1120 0 1140 0 {lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l3_B sig_type=std_logic lab=vss}
T {w: same as M1 so both plates settle alike} 1060 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M3
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 -30 1420 -50 {lab=vref}
C {lab_pin.sym} 1420 -50 0 0 {name=l4_D sig_type=std_logic lab=vref}
N 1380 0 1360 0 {lab=ph2}
C {lab_pin.sym} 1360 0 0 0 {name=l4_G sig_type=std_logic lab=ph2}
N 1420 30 1420 50 {lab=botp}
C {lab_pin.sym} 1420 50 0 0 {name=l4_S sig_type=std_logic lab=botp}
N 1420 0 1440 0 {lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l4_B sig_type=std_logic lab=vss}
T {w: same as M1, exchanges P plate to vref} 1360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M4
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1720 -30 1720 -50 {lab=vin}
C {lab_pin.sym} 1720 -50 0 0 {name=l5_D sig_type=std_logic lab=vin}
N 1680 0 1660 0 {lab=ph2}
C {lab_pin.sym} 1660 0 0 0 {name=l5_G sig_type=std_logic lab=ph2}
N 1720 30 1720 50 {lab=botn}
C {lab_pin.sym} 1720 50 0 0 {name=l5_S sig_type=std_logic lab=botn}
N 1720 0 1740 0 {lab=vss}
C {lab_pin.sym} 1740 0 0 1 {name=l5_B sig_type=std_logic lab=vss}
T {w: same as M1, exchanges N plate to vin} 1660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 270 220 250 {lab=topp}
C {lab_pin.sym} 220 250 0 0 {name=l6_D sig_type=std_logic lab=topp}
N 180 300 160 300 {lab=smp}
C {lab_pin.sym} 160 300 0 0 {name=l6_G sig_type=std_logic lab=smp}
N 220 330 220 350 {lab=vcm}
C {lab_pin.sym} 220 350 0 0 {name=l6_S sig_type=std_logic lab=vcm}
N 220 300 240 300 {lab=vss}
C {lab_pin.sym} 240 300 0 1 {name=l6_B sig_type=std_logic lab=vss}
T {w: 1u only, its injection mismatch is offset} 160 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 270 520 250 {lab=topn}
C {lab_pin.sym} 520 250 0 0 {name=l7_D sig_type=std_logic lab=topn}
N 480 300 460 300 {lab=smp}
C {lab_pin.sym} 460 300 0 0 {name=l7_G sig_type=std_logic lab=smp}
N 520 330 520 350 {lab=vcm}
C {lab_pin.sym} 520 350 0 0 {name=l7_S sig_type=std_logic lab=vcm}
N 520 300 540 300 {lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l7_B sig_type=std_logic lab=vss}
T {w: equal to M5 so injection cancels} 460 375 0 0 0.2 0.2 {}
