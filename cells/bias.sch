v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -300 -320 0 0 {name=p3 lab=vbp_h}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=vcm2}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=vcm3}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p8 lab=vddh}
C {devices/iopin.sym} -300 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -60 0 {lab=ibias}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
N 20 -30 60 -30 {lab=ibias}
C {devices/lab_pin.sym} 60 -30 2 0 {name=l2 sig_type=std_logic lab=ibias}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l3 sig_type=std_logic lab=vss}
N 20 30 60 30 {lab=vss}
C {devices/lab_pin.sym} 60 30 2 0 {name=l4 sig_type=std_logic lab=vss}
T {w: reference diode for 10 uA, same as every tail unit} 110 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=RF
w=0.5u
l=18u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 560 -30 600 -30 {lab=ibias}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l5 sig_type=std_logic lab=ibias}
N 560 30 600 30 {lab=vbn}
C {devices/lab_pin.sym} 600 30 2 0 {name=l6 sig_type=std_logic lab=vbn}
T {l: about 50 kOhm, filters the bench current noise with CF} 670 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CF
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 1120 -30 1160 -30 {lab=vbn}
C {devices/lab_pin.sym} 1160 -30 2 0 {name=l7 sig_type=std_logic lab=vbn}
N 1120 30 1160 30 {lab=vss}
C {devices/lab_pin.sym} 1160 30 2 0 {name=l8 sig_type=std_logic lab=vss}
T {w: 0.6 pF, pole near 5 MHz} 1230 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNH
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 200 -60 200 {lab=vbn}
C {devices/lab_pin.sym} -60 200 0 0 {name=l11 sig_type=std_logic lab=vbn}
N 20 170 60 170 {lab=casc}
C {devices/lab_pin.sym} 60 170 2 0 {name=l12 sig_type=std_logic lab=casc}
N 20 200 60 200 {lab=vss}
C {devices/lab_pin.sym} 60 200 2 0 {name=l13 sig_type=std_logic lab=vss}
N 20 230 60 230 {lab=vss}
C {devices/lab_pin.sym} 60 230 2 0 {name=l14 sig_type=std_logic lab=vss}
T {w: 10 uA for the vbp_h diode} 110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=MNC
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 200 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 580 170 620 170 {lab=vbp_h}
C {devices/lab_pin.sym} 620 170 2 0 {name=l16 sig_type=std_logic lab=vbp_h}
N 580 200 620 200 {lab=vss}
C {devices/lab_pin.sym} 620 200 2 0 {name=l17 sig_type=std_logic lab=vss}
N 580 230 620 230 {lab=casc}
C {devices/lab_pin.sym} 620 230 2 0 {name=l18 sig_type=std_logic lab=casc}
T {w: low overdrive keeps MNH saturated at ss_cold, gate on vdd keeps casc below vdd. ng: two 5u fingers fit the mirror row} 670 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 200 0 0 {name=MPH
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1100 200 1060 200 {lab=vbp_h}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l19 sig_type=std_logic lab=vbp_h}
N 1140 170 1180 170 {lab=vddh}
C {devices/lab_pin.sym} 1180 170 2 0 {name=l20 sig_type=std_logic lab=vddh}
N 1140 200 1180 200 {lab=vddh}
C {devices/lab_pin.sym} 1180 200 2 0 {name=l21 sig_type=std_logic lab=vddh}
N 1140 230 1180 230 {lab=vbp_h}
C {devices/lab_pin.sym} 1180 230 2 0 {name=l22 sig_type=std_logic lab=vbp_h}
T {w: fixed vbp_h reference, 4u/2u per 10 uA} 1230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNP
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 400 -60 400 {lab=vbn}
C {devices/lab_pin.sym} -60 400 0 0 {name=l25 sig_type=std_logic lab=vbn}
N 20 370 60 370 {lab=vbp}
C {devices/lab_pin.sym} 60 370 2 0 {name=l26 sig_type=std_logic lab=vbp}
N 20 400 60 400 {lab=vss}
C {devices/lab_pin.sym} 60 400 2 0 {name=l27 sig_type=std_logic lab=vss}
N 20 430 60 430 {lab=vss}
C {devices/lab_pin.sym} 60 430 2 0 {name=l28 sig_type=std_logic lab=vss}
T {l: 2 uA for the vcm sources, long to avoid the narrow-device error} 110 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=MPP
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 400 500 400 {lab=vbp}
C {devices/lab_pin.sym} 500 400 0 0 {name=l29 sig_type=std_logic lab=vbp}
N 580 370 620 370 {lab=vdd}
C {devices/lab_pin.sym} 620 370 2 0 {name=l30 sig_type=std_logic lab=vdd}
N 580 400 620 400 {lab=vdd}
C {devices/lab_pin.sym} 620 400 2 0 {name=l31 sig_type=std_logic lab=vdd}
N 580 430 620 430 {lab=vbp}
C {devices/lab_pin.sym} 620 430 2 0 {name=l32 sig_type=std_logic lab=vbp}
T {w: low overdrive for headroom at vcm3} 670 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=MP1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 400 1060 400 {lab=vbp}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l33 sig_type=std_logic lab=vbp}
N 1140 370 1180 370 {lab=vdd}
C {devices/lab_pin.sym} 1180 370 2 0 {name=l34 sig_type=std_logic lab=vdd}
N 1140 400 1180 400 {lab=vdd}
C {devices/lab_pin.sym} 1180 400 2 0 {name=l35 sig_type=std_logic lab=vdd}
N 1140 430 1180 430 {lab=vcm}
C {devices/lab_pin.sym} 1180 430 2 0 {name=l36 sig_type=std_logic lab=vcm}
T {w: copy of MPP, 2 uA} 1230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MP2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1660 400 1620 400 {lab=vbp}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l37 sig_type=std_logic lab=vbp}
N 1700 370 1740 370 {lab=vdd}
C {devices/lab_pin.sym} 1740 370 2 0 {name=l38 sig_type=std_logic lab=vdd}
N 1700 400 1740 400 {lab=vdd}
C {devices/lab_pin.sym} 1740 400 2 0 {name=l39 sig_type=std_logic lab=vdd}
N 1700 430 1740 430 {lab=vcm2}
C {devices/lab_pin.sym} 1740 430 2 0 {name=l40 sig_type=std_logic lab=vcm2}
T {w: copy of MPP, 2 uA} 1790 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 600 -60 600 {lab=vbp}
C {devices/lab_pin.sym} -60 600 0 0 {name=l41 sig_type=std_logic lab=vbp}
N 20 570 60 570 {lab=vdd}
C {devices/lab_pin.sym} 60 570 2 0 {name=l42 sig_type=std_logic lab=vdd}
N 20 600 60 600 {lab=vdd}
C {devices/lab_pin.sym} 60 600 2 0 {name=l43 sig_type=std_logic lab=vdd}
N 20 630 60 630 {lab=vcm3}
C {devices/lab_pin.sym} 60 630 2 0 {name=l44 sig_type=std_logic lab=vcm3}
T {w: copy of MPP, 2 uA} 110 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 600 0 0 {name=R1
w=0.5u
l=6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 560 570 600 570 {lab=vcm}
C {devices/lab_pin.sym} 600 570 2 0 {name=l45 sig_type=std_logic lab=vcm}
N 560 630 600 630 {lab=d1}
C {devices/lab_pin.sym} 600 630 2 0 {name=l46 sig_type=std_logic lab=d1}
T {l: about 18 kOhm, lifts vcm to 0.65 V at tt} 670 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=MD1
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 600 1060 600 {lab=d1}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l47 sig_type=std_logic lab=d1}
N 1140 570 1180 570 {lab=d1}
C {devices/lab_pin.sym} 1180 570 2 0 {name=l48 sig_type=std_logic lab=d1}
N 1140 600 1180 600 {lab=vss}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l49 sig_type=std_logic lab=vss}
N 1140 630 1180 630 {lab=vss}
C {devices/lab_pin.sym} 1180 630 2 0 {name=l50 sig_type=std_logic lab=vss}
T {l: moderate inversion, so vcm follows the threshold with a small spread} 1230 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=C1
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
N 1680 570 1720 570 {lab=vcm}
C {devices/lab_pin.sym} 1720 570 2 0 {name=l51 sig_type=std_logic lab=vcm}
N 1680 630 1720 630 {lab=vss}
C {devices/lab_pin.sym} 1720 630 2 0 {name=l52 sig_type=std_logic lab=vss}
T {w: 0.73 pF against reset charge} 1790 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 800 0 0 {name=R2
w=0.5u
l=6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 560 770 600 770 {lab=vcm2}
C {devices/lab_pin.sym} 600 770 2 0 {name=l55 sig_type=std_logic lab=vcm2}
N 560 830 600 830 {lab=d2}
C {devices/lab_pin.sym} 600 830 2 0 {name=l56 sig_type=std_logic lab=d2}
T {l: about 18 kOhm, lifts vcm2 to 0.65 V at tt} 670 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=MD2
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 800 1060 800 {lab=d2}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l57 sig_type=std_logic lab=d2}
N 1140 770 1180 770 {lab=d2}
C {devices/lab_pin.sym} 1180 770 2 0 {name=l58 sig_type=std_logic lab=d2}
N 1140 800 1180 800 {lab=vss}
C {devices/lab_pin.sym} 1180 800 2 0 {name=l59 sig_type=std_logic lab=vss}
N 1140 830 1180 830 {lab=vss}
C {devices/lab_pin.sym} 1180 830 2 0 {name=l60 sig_type=std_logic lab=vss}
T {l: same as MD1} 1230 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=C2
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
N 1680 770 1720 770 {lab=vcm2}
C {devices/lab_pin.sym} 1720 770 2 0 {name=l61 sig_type=std_logic lab=vcm2}
N 1680 830 1720 830 {lab=vss}
C {devices/lab_pin.sym} 1720 830 2 0 {name=l62 sig_type=std_logic lab=vss}
T {w: 0.73 pF against reset charge} 1790 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 1000 0 0 {name=R3
w=0.5u
l=15u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 560 970 600 970 {lab=vcm3}
C {devices/lab_pin.sym} 600 970 2 0 {name=l65 sig_type=std_logic lab=vcm3}
N 560 1030 600 1030 {lab=d3}
C {devices/lab_pin.sym} 600 1030 2 0 {name=l66 sig_type=std_logic lab=d3}
T {l: about 45 kOhm, lifts vcm3 to 0.75 V at tt} 670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=MD3
l=5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 1000 1060 1000 {lab=d3}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l67 sig_type=std_logic lab=d3}
N 1140 970 1180 970 {lab=d3}
C {devices/lab_pin.sym} 1180 970 2 0 {name=l68 sig_type=std_logic lab=d3}
N 1140 1000 1180 1000 {lab=vss}
C {devices/lab_pin.sym} 1180 1000 2 0 {name=l69 sig_type=std_logic lab=vss}
N 1140 1030 1180 1030 {lab=vss}
C {devices/lab_pin.sym} 1180 1030 2 0 {name=l70 sig_type=std_logic lab=vss}
T {l: longer than MD1 for the higher level} 1230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1000 0 0 {name=C3
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
N 1680 970 1720 970 {lab=vcm3}
C {devices/lab_pin.sym} 1720 970 2 0 {name=l71 sig_type=std_logic lab=vcm3}
N 1680 1030 1720 1030 {lab=vss}
C {devices/lab_pin.sym} 1720 1030 2 0 {name=l72 sig_type=std_logic lab=vss}
T {w: 0.73 pF against reset charge} 1790 950 0 0 0.2 0.2 {}
T {Bias from the bench current} -300 -600 0 0 0.25 0.25 {}
