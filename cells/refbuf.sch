v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vbp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vddh}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=vddh}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=vddh}
N -20 0 -40 0 {lab=vbpf}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vbpf}
N 20 30 20 50 {lab=tail}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=tail}
N 20 0 40 0 {lab=vddh}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vddh}
T {tail 10 uA from the vbp mirror} -60 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP1A l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 -30 260 -50 {lab=tail}
C {lab_pin.sym} 260 -50 0 0 {name=l5 sig_type=std_logic lab=tail}
N 220 0 200 0 {lab=in}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=in}
N 260 30 260 50 {lab=g}
C {lab_pin.sym} 260 50 0 0 {name=l7 sig_type=std_logic lab=g}
N 260 0 280 0 {lab=vddh}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vddh}
T {pair half: weak inversion, l=2u for about 49 dB in the first stage} 180 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP2A l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -30 500 -50 {lab=tail}
C {lab_pin.sym} 500 -50 0 0 {name=l9 sig_type=std_logic lab=tail}
N 460 0 440 0 {lab=out}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=out}
N 500 30 500 50 {lab=dn}
C {lab_pin.sym} 500 50 0 0 {name=l11 sig_type=std_logic lab=dn}
N 500 0 520 0 {lab=vddh}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vddh}
T {pair half, feedback side, inside MP1A and MP1B for a common centroid} 420 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP2B l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 -30 740 -50 {lab=tail}
C {lab_pin.sym} 740 -50 0 0 {name=l13 sig_type=std_logic lab=tail}
N 700 0 680 0 {lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=out}
N 740 30 740 50 {lab=dn}
C {lab_pin.sym} 740 50 0 0 {name=l15 sig_type=std_logic lab=dn}
N 740 0 760 0 {lab=vddh}
C {lab_pin.sym} 760 0 0 1 {name=l16 sig_type=std_logic lab=vddh}
T {pair half, as MP2A} 660 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP1B l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 230 20 210 {lab=tail}
C {lab_pin.sym} 20 210 0 0 {name=l17 sig_type=std_logic lab=tail}
N -20 260 -40 260 {lab=in}
C {lab_pin.sym} -40 260 0 0 {name=l18 sig_type=std_logic lab=in}
N 20 290 20 310 {lab=g}
C {lab_pin.sym} 20 310 0 0 {name=l19 sig_type=std_logic lab=g}
N 20 260 40 260 {lab=vddh}
C {lab_pin.sym} 40 260 0 1 {name=l20 sig_type=std_logic lab=vddh}
T {pair half, as MP1A} -60 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 260 0 0 {name=MN1A l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 230 260 210 {lab=g}
C {lab_pin.sym} 260 210 0 0 {name=l21 sig_type=std_logic lab=g}
N 220 260 200 260 {lab=dn}
C {lab_pin.sym} 200 260 0 0 {name=l22 sig_type=std_logic lab=dn}
N 260 290 260 310 {lab=vss}
C {lab_pin.sym} 260 310 0 0 {name=l23 sig_type=std_logic lab=vss}
N 260 260 280 260 {lab=vss}
C {lab_pin.sym} 280 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {load half: 0.8 V gate at ss_cold leaves the pair 0.4 V of margin at a 0.2 V input} 180 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 260 0 0 {name=MN2A l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 230 500 210 {lab=dn}
C {lab_pin.sym} 500 210 0 0 {name=l25 sig_type=std_logic lab=dn}
N 460 260 440 260 {lab=dn}
C {lab_pin.sym} 440 260 0 0 {name=l26 sig_type=std_logic lab=dn}
N 500 290 500 310 {lab=vss}
C {lab_pin.sym} 500 310 0 0 {name=l27 sig_type=std_logic lab=vss}
N 500 260 520 260 {lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {load diode half, interdigitated with MN1} 420 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MN2B l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 230 740 210 {lab=dn}
C {lab_pin.sym} 740 210 0 0 {name=l29 sig_type=std_logic lab=dn}
N 700 260 680 260 {lab=dn}
C {lab_pin.sym} 680 260 0 0 {name=l30 sig_type=std_logic lab=dn}
N 740 290 740 310 {lab=vss}
C {lab_pin.sym} 740 310 0 0 {name=l31 sig_type=std_logic lab=vss}
N 740 260 760 260 {lab=vss}
C {lab_pin.sym} 760 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {load diode half, as MN2A} 660 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN1B l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 490 20 470 {lab=g}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=g}
N -20 520 -40 520 {lab=dn}
C {lab_pin.sym} -40 520 0 0 {name=l34 sig_type=std_logic lab=dn}
N 20 550 20 570 {lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l35 sig_type=std_logic lab=vss}
N 20 520 40 520 {lab=vss}
C {lab_pin.sym} 40 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {load half, as MN1A} -60 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 520 0 0 {name=M6 l=1u w=256u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 490 260 470 {lab=out}
C {lab_pin.sym} 260 470 0 0 {name=l37 sig_type=std_logic lab=out}
N 220 520 200 520 {lab=g}
C {lab_pin.sym} 200 520 0 0 {name=l38 sig_type=std_logic lab=g}
N 260 550 260 570 {lab=vss}
C {lab_pin.sym} 260 570 0 0 {name=l39 sig_type=std_logic lab=vss}
N 260 520 280 520 {lab=vss}
C {lab_pin.sym} 280 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {w: weak inversion so its 0.13 V saturation voltage keeps 70 dB at a 0.2 V output} 180 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 520 0 0 {name=M7 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 490 500 470 {lab=vddh}
C {lab_pin.sym} 500 470 0 0 {name=l41 sig_type=std_logic lab=vddh}
N 460 520 440 520 {lab=vbpf}
C {lab_pin.sym} 440 520 0 0 {name=l42 sig_type=std_logic lab=vbpf}
N 500 550 500 570 {lab=out}
C {lab_pin.sym} 500 570 0 0 {name=l43 sig_type=std_logic lab=out}
N 500 520 520 520 {lab=vddh}
C {lab_pin.sym} 520 520 0 1 {name=l44 sig_type=std_logic lab=vddh}
T {80 uA: gm of M6 puts the second pole well above the 11 to 15 MHz crossover} 420 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=RZ w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 720 490 720 470 {lab=g}
C {lab_pin.sym} 720 470 0 0 {name=l45 sig_type=std_logic lab=g}
N 720 550 720 570 {lab=z}
C {lab_pin.sym} 720 570 0 0 {name=l46 sig_type=std_logic lab=z}
T {RZ 10 kOhm moves the Miller zero into the left half plane} 660 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 0 750 0 730 {lab=z}
C {lab_pin.sym} 0 730 0 0 {name=l47 sig_type=std_logic lab=z}
N 0 810 0 830 {lab=out}
C {lab_pin.sym} 0 830 0 0 {name=l48 sig_type=std_logic lab=out}
T {CC 0.6 pF: 65 deg at ff_hot with the 2 pF CD} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 780 0 0 {name=CDA model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 240 750 240 730 {lab=out}
C {lab_pin.sym} 240 730 0 0 {name=l49 sig_type=std_logic lab=out}
N 240 810 240 830 {lab=vss}
C {lab_pin.sym} 240 830 0 0 {name=l50 sig_type=std_logic lab=vss}
T {CD: two 1 pF units like the filter's, 2 pF, for less kick at the latch edge} 180 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 780 0 0 {name=CDB model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 480 750 480 730 {lab=out}
C {lab_pin.sym} 480 730 0 0 {name=l51 sig_type=std_logic lab=out}
N 480 810 480 830 {lab=vss}
C {lab_pin.sym} 480 830 0 0 {name=l52 sig_type=std_logic lab=vss}
T {CD unit, as CDA} 420 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 780 0 0 {name=RBA w=0.5e-6 l=24.95e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 720 750 720 730 {lab=vbp}
C {lab_pin.sym} 720 730 0 0 {name=l53 sig_type=std_logic lab=vbp}
N 720 810 720 830 {lab=rb}
C {lab_pin.sym} 720 830 0 0 {name=l54 sig_type=std_logic lab=rb}
T {RB: two 81 kOhm segments, 160 kOhm with CB filters the bias noise above 1.6 MHz} 660 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=RBB w=0.5e-6 l=24.95e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 1010 0 990 {lab=rb}
C {lab_pin.sym} 0 990 0 0 {name=l55 sig_type=std_logic lab=rb}
N 0 1070 0 1090 {lab=vbpf}
C {lab_pin.sym} 0 1090 0 0 {name=l56 sig_type=std_logic lab=vbpf}
T {RB segment, as RBA} -60 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 1040 0 0 {name=CBA model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
N 240 1010 240 990 {lab=vbpf}
C {lab_pin.sym} 240 990 0 0 {name=l57 sig_type=std_logic lab=vbpf}
N 240 1070 240 1090 {lab=vddh}
C {lab_pin.sym} 240 1090 0 0 {name=l58 sig_type=std_logic lab=vddh}
T {CB: two 0.3 pF units to vddh, so the gates of MT and M7 follow their sources} 180 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 1040 0 0 {name=CBB model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
N 480 1010 480 990 {lab=vbpf}
C {lab_pin.sym} 480 990 0 0 {name=l59 sig_type=std_logic lab=vbpf}
N 480 1070 480 1090 {lab=vddh}
C {lab_pin.sym} 480 1090 0 0 {name=l60 sig_type=std_logic lab=vddh}
T {CB unit, as CBA} 420 1110 0 0 0.15 0.15 {}
