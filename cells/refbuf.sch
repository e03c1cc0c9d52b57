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
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 -30 260 -50 {lab=tail}
C {lab_pin.sym} 260 -50 0 0 {name=l5 sig_type=std_logic lab=tail}
N 220 0 200 0 {lab=in}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=in}
N 260 30 260 50 {lab=g}
C {lab_pin.sym} 260 50 0 0 {name=l7 sig_type=std_logic lab=g}
N 260 0 280 0 {lab=vddh}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vddh}
T {pair: weak inversion, l=2u for about 49 dB in the first stage} 180 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -30 500 -50 {lab=tail}
C {lab_pin.sym} 500 -50 0 0 {name=l9 sig_type=std_logic lab=tail}
N 460 0 440 0 {lab=out}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=out}
N 500 30 500 50 {lab=dn}
C {lab_pin.sym} 500 50 0 0 {name=l11 sig_type=std_logic lab=dn}
N 500 0 520 0 {lab=vddh}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vddh}
T {pair, feedback side} 420 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 -30 740 -50 {lab=g}
C {lab_pin.sym} 740 -50 0 0 {name=l13 sig_type=std_logic lab=g}
N 700 0 680 0 {lab=dn}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=dn}
N 740 30 740 50 {lab=vss}
C {lab_pin.sym} 740 50 0 0 {name=l15 sig_type=std_logic lab=vss}
N 740 0 760 0 {lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {load: 0.8 V gate at ss_cold leaves the pair 0.4 V of saturation margin at a 0.2 V input} 660 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN2 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 230 20 210 {lab=dn}
C {lab_pin.sym} 20 210 0 0 {name=l17 sig_type=std_logic lab=dn}
N -20 260 -40 260 {lab=dn}
C {lab_pin.sym} -40 260 0 0 {name=l18 sig_type=std_logic lab=dn}
N 20 290 20 310 {lab=vss}
C {lab_pin.sym} 20 310 0 0 {name=l19 sig_type=std_logic lab=vss}
N 20 260 40 260 {lab=vss}
C {lab_pin.sym} 40 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {load diode} -60 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 260 0 0 {name=M6 l=1u w=256u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 230 260 210 {lab=out}
C {lab_pin.sym} 260 210 0 0 {name=l21 sig_type=std_logic lab=out}
N 220 260 200 260 {lab=g}
C {lab_pin.sym} 200 260 0 0 {name=l22 sig_type=std_logic lab=g}
N 260 290 260 310 {lab=vss}
C {lab_pin.sym} 260 310 0 0 {name=l23 sig_type=std_logic lab=vss}
N 260 260 280 260 {lab=vss}
C {lab_pin.sym} 280 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {w: weak inversion so its 0.13 V saturation voltage keeps 70 dB at a 0.2 V output} 180 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 260 0 0 {name=M7 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 230 500 210 {lab=vddh}
C {lab_pin.sym} 500 210 0 0 {name=l25 sig_type=std_logic lab=vddh}
N 460 260 440 260 {lab=vbpf}
C {lab_pin.sym} 440 260 0 0 {name=l26 sig_type=std_logic lab=vbpf}
N 500 290 500 310 {lab=out}
C {lab_pin.sym} 500 310 0 0 {name=l27 sig_type=std_logic lab=out}
N 500 260 520 260 {lab=vddh}
C {lab_pin.sym} 520 260 0 1 {name=l28 sig_type=std_logic lab=vddh}
T {80 uA: gm of M6 puts the second pole well above the 11 to 15 MHz crossover} 420 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=RZ w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 720 230 720 210 {lab=g}
C {lab_pin.sym} 720 210 0 0 {name=l29 sig_type=std_logic lab=g}
N 720 290 720 310 {lab=z}
C {lab_pin.sym} 720 310 0 0 {name=l30 sig_type=std_logic lab=z}
T {RZ 10 kOhm moves the Miller zero into the left half plane} 660 330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 0 490 0 470 {lab=z}
C {lab_pin.sym} 0 470 0 0 {name=l31 sig_type=std_logic lab=z}
N 0 550 0 570 {lab=out}
C {lab_pin.sym} 0 570 0 0 {name=l32 sig_type=std_logic lab=out}
T {CC 0.6 pF: 65 deg at ff_hot with the 2 pF CD} -60 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 520 0 0 {name=CD model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 240 490 240 470 {lab=out}
C {lab_pin.sym} 240 470 0 0 {name=l33 sig_type=std_logic lab=out}
N 240 550 240 570 {lab=vss}
C {lab_pin.sym} 240 570 0 0 {name=l34 sig_type=std_logic lab=vss}
T {CD 2 pF: less kick left at the latch edge and a narrower output noise band} 180 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 520 0 0 {name=RB w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 480 490 480 470 {lab=vbp}
C {lab_pin.sym} 480 470 0 0 {name=l35 sig_type=std_logic lab=vbp}
N 480 550 480 570 {lab=vbpf}
C {lab_pin.sym} 480 570 0 0 {name=l36 sig_type=std_logic lab=vbpf}
T {RB 160 kOhm with CB: the bias noise is filtered above 1.6 MHz} 420 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 720 490 720 470 {lab=vbpf}
C {lab_pin.sym} 720 470 0 0 {name=l37 sig_type=std_logic lab=vbpf}
N 720 550 720 570 {lab=vddh}
C {lab_pin.sym} 720 570 0 0 {name=l38 sig_type=std_logic lab=vddh}
T {CB 0.6 pF to vddh, so the gates of MT and M7 follow their sources} 660 590 0 0 0.15 0.15 {}
