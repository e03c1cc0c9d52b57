v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=vddh}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=in}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=in}
N 20 -30 60 -30 {lab=vdd}
C {devices/lab_pin.sym} 60 -30 2 0 {name=l2 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 30 60 30 {lab=inb}
C {devices/lab_pin.sym} 60 30 2 0 {name=l4 sig_type=std_logic lab=inb}
T {w: complement edge ahead of the latch} 110 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MNI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 0 500 0 {lab=in}
C {devices/lab_pin.sym} 500 0 0 0 {name=l5 sig_type=std_logic lab=in}
N 580 -30 620 -30 {lab=inb}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l6 sig_type=std_logic lab=inb}
N 580 0 620 0 {lab=vss}
C {devices/lab_pin.sym} 620 0 2 0 {name=l7 sig_type=std_logic lab=vss}
N 580 30 620 30 {lab=vss}
C {devices/lab_pin.sym} 620 30 2 0 {name=l8 sig_type=std_logic lab=vss}
T {w: drives one latch pull-down gate} 670 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1100 0 1060 0 {lab=in}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l9 sig_type=std_logic lab=in}
N 1140 -30 1180 -30 {lab=a}
C {devices/lab_pin.sym} 1180 -30 2 0 {name=l10 sig_type=std_logic lab=a}
N 1140 0 1180 0 {lab=vss}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l11 sig_type=std_logic lab=vss}
N 1140 30 1180 30 {lab=vss}
C {devices/lab_pin.sym} 1180 30 2 0 {name=l12 sig_type=std_logic lab=vss}
T {w: overpowers MP1 with 1.08 V gate drive at ss_cold, two fingers} 1230 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 0 1620 0 {lab=inb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l13 sig_type=std_logic lab=inb}
N 1700 -30 1740 -30 {lab=b}
C {devices/lab_pin.sym} 1740 -30 2 0 {name=l14 sig_type=std_logic lab=b}
N 1700 0 1740 0 {lab=vss}
C {devices/lab_pin.sym} 1740 0 2 0 {name=l15 sig_type=std_logic lab=vss}
N 1700 30 1740 30 {lab=vss}
C {devices/lab_pin.sym} 1740 30 2 0 {name=l16 sig_type=std_logic lab=vss}
T {w: equal to MN1} 1790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 200 -60 200 {lab=b}
C {devices/lab_pin.sym} -60 200 0 0 {name=l17 sig_type=std_logic lab=b}
N 20 170 60 170 {lab=vddh}
C {devices/lab_pin.sym} 60 170 2 0 {name=l18 sig_type=std_logic lab=vddh}
N 20 200 60 200 {lab=vddh}
C {devices/lab_pin.sym} 60 200 2 0 {name=l19 sig_type=std_logic lab=vddh}
N 20 230 60 230 {lab=a}
C {devices/lab_pin.sym} 60 230 2 0 {name=l20 sig_type=std_logic lab=a}
T {l: weak enough to lose against MN1} 110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MP2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 540 200 500 200 {lab=a}
C {devices/lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=a}
N 580 170 620 170 {lab=vddh}
C {devices/lab_pin.sym} 620 170 2 0 {name=l22 sig_type=std_logic lab=vddh}
N 580 200 620 200 {lab=vddh}
C {devices/lab_pin.sym} 620 200 2 0 {name=l23 sig_type=std_logic lab=vddh}
N 580 230 620 230 {lab=b}
C {devices/lab_pin.sym} 620 230 2 0 {name=l24 sig_type=std_logic lab=b}
T {l: equal to MP1} 670 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 200 0 0 {name=MPD
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1100 200 1060 200 {lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 1140 170 1180 170 {lab=vddh}
C {devices/lab_pin.sym} 1180 170 2 0 {name=l26 sig_type=std_logic lab=vddh}
N 1140 200 1180 200 {lab=vddh}
C {devices/lab_pin.sym} 1180 200 2 0 {name=l27 sig_type=std_logic lab=vddh}
N 1140 230 1180 230 {lab=sense}
C {devices/lab_pin.sym} 1180 230 2 0 {name=l28 sig_type=std_logic lab=sense}
T {l: 0.5 uA while vdd is present, gate on vdd so it pulls harder without vdd} 1230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MND
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 200 1620 200 {lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 1700 170 1740 170 {lab=sense}
C {devices/lab_pin.sym} 1740 170 2 0 {name=l30 sig_type=std_logic lab=sense}
N 1700 200 1740 200 {lab=vss}
C {devices/lab_pin.sym} 1740 200 2 0 {name=l31 sig_type=std_logic lab=vss}
N 1700 230 1740 230 {lab=vss}
C {devices/lab_pin.sym} 1740 230 2 0 {name=l32 sig_type=std_logic lab=vss}
T {w: trips near 0.8 V of vdd, well above the 0.2 V absent level} 1790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPS1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 400 -60 400 {lab=sense}
C {devices/lab_pin.sym} -60 400 0 0 {name=l33 sig_type=std_logic lab=sense}
N 20 370 60 370 {lab=vddh}
C {devices/lab_pin.sym} 60 370 2 0 {name=l34 sig_type=std_logic lab=vddh}
N 20 400 60 400 {lab=vddh}
C {devices/lab_pin.sym} 60 400 2 0 {name=l35 sig_type=std_logic lab=vddh}
N 20 430 60 430 {lab=senseb}
C {devices/lab_pin.sym} 60 430 2 0 {name=l36 sig_type=std_logic lab=senseb}
T {l: weak, so the inverter trips near 0.8 V} 110 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 400 500 400 {lab=sense}
C {devices/lab_pin.sym} 500 400 0 0 {name=l37 sig_type=std_logic lab=sense}
N 580 370 620 370 {lab=senseb}
C {devices/lab_pin.sym} 620 370 2 0 {name=l38 sig_type=std_logic lab=senseb}
N 580 400 620 400 {lab=vss}
C {devices/lab_pin.sym} 620 400 2 0 {name=l39 sig_type=std_logic lab=vss}
N 580 430 620 430 {lab=vss}
C {devices/lab_pin.sym} 620 430 2 0 {name=l40 sig_type=std_logic lab=vss}
T {w: strong side of the low-trip inverter} 670 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 400 0 0 {name=MPS2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1100 400 1060 400 {lab=senseb}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l41 sig_type=std_logic lab=senseb}
N 1140 370 1180 370 {lab=vddh}
C {devices/lab_pin.sym} 1180 370 2 0 {name=l42 sig_type=std_logic lab=vddh}
N 1140 400 1180 400 {lab=vddh}
C {devices/lab_pin.sym} 1180 400 2 0 {name=l43 sig_type=std_logic lab=vddh}
N 1140 430 1180 430 {lab=lost}
C {devices/lab_pin.sym} 1180 430 2 0 {name=l44 sig_type=std_logic lab=lost}
T {w: drives the forcing gates} 1230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MNS2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 400 1620 400 {lab=senseb}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l45 sig_type=std_logic lab=senseb}
N 1700 370 1740 370 {lab=lost}
C {devices/lab_pin.sym} 1740 370 2 0 {name=l46 sig_type=std_logic lab=lost}
N 1700 400 1740 400 {lab=vss}
C {devices/lab_pin.sym} 1740 400 2 0 {name=l47 sig_type=std_logic lab=vss}
N 1700 430 1740 430 {lab=vss}
C {devices/lab_pin.sym} 1740 430 2 0 {name=l48 sig_type=std_logic lab=vss}
T {w: minimum for a fast lost fall} 1790 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 600 -60 600 {lab=lost}
C {devices/lab_pin.sym} -60 600 0 0 {name=l49 sig_type=std_logic lab=lost}
N 20 570 60 570 {lab=b}
C {devices/lab_pin.sym} 60 570 2 0 {name=l50 sig_type=std_logic lab=b}
N 20 600 60 600 {lab=vss}
C {devices/lab_pin.sym} 60 600 2 0 {name=l51 sig_type=std_logic lab=vss}
N 20 630 60 630 {lab=vss}
C {devices/lab_pin.sym} 60 630 2 0 {name=l52 sig_type=std_logic lab=vss}
T {w: flips the latch to out low without vdd} 110 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=MPO1
l=0.4u
w=3u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 540 600 500 600 {lab=lost}
C {devices/lab_pin.sym} 500 600 0 0 {name=l53 sig_type=std_logic lab=lost}
N 580 570 620 570 {lab=vddh}
C {devices/lab_pin.sym} 620 570 2 0 {name=l54 sig_type=std_logic lab=vddh}
N 580 600 620 600 {lab=vddh}
C {devices/lab_pin.sym} 620 600 2 0 {name=l55 sig_type=std_logic lab=vddh}
N 580 630 620 630 {lab=mid}
C {devices/lab_pin.sym} 620 630 2 0 {name=l56 sig_type=std_logic lab=mid}
T {w: series pair drives 45 fF in 0.55 ns at ss_cold, two fingers} 670 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 600 0 0 {name=MPO2
l=0.4u
w=3u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1100 600 1060 600 {lab=a}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l57 sig_type=std_logic lab=a}
N 1140 570 1180 570 {lab=mid}
C {devices/lab_pin.sym} 1180 570 2 0 {name=l58 sig_type=std_logic lab=mid}
N 1140 600 1180 600 {lab=vddh}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l59 sig_type=std_logic lab=vddh}
N 1140 630 1180 630 {lab=out}
C {devices/lab_pin.sym} 1180 630 2 0 {name=l60 sig_type=std_logic lab=out}
T {w: equal to MPO1} 1230 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MNO1
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 600 1620 600 {lab=a}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l61 sig_type=std_logic lab=a}
N 1700 570 1740 570 {lab=out}
C {devices/lab_pin.sym} 1740 570 2 0 {name=l62 sig_type=std_logic lab=out}
N 1700 600 1740 600 {lab=vss}
C {devices/lab_pin.sym} 1740 600 2 0 {name=l63 sig_type=std_logic lab=vss}
N 1700 630 1740 630 {lab=vss}
C {devices/lab_pin.sym} 1740 630 2 0 {name=l64 sig_type=std_logic lab=vss}
T {w: falling edge close to the rising one} 1790 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNO2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 800 -60 800 {lab=lost}
C {devices/lab_pin.sym} -60 800 0 0 {name=l65 sig_type=std_logic lab=lost}
N 20 770 60 770 {lab=out}
C {devices/lab_pin.sym} 60 770 2 0 {name=l66 sig_type=std_logic lab=out}
N 20 800 60 800 {lab=vss}
C {devices/lab_pin.sym} 60 800 2 0 {name=l67 sig_type=std_logic lab=vss}
N 20 830 60 830 {lab=vss}
C {devices/lab_pin.sym} 60 830 2 0 {name=l68 sig_type=std_logic lab=vss}
T {w: holds out low without vdd} 110 750 0 0 0.2 0.2 {}
T {Level shifter to vddh} -300 -600 0 0 0.25 0.25 {}
