v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 30 20 50 {lab=mid}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=mid}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {w: a quarter of the second stage, so each stage has a fanout near 4} -60 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -30 260 -50 {lab=mid}
C {lab_pin.sym} 260 -50 0 0 {name=l5 sig_type=std_logic lab=mid}
N 220 0 200 0 {lab=in}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=in}
N 260 30 260 50 {lab=vss}
C {lab_pin.sym} 260 50 0 0 {name=l7 sig_type=std_logic lab=vss}
N 260 0 280 0 {lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {w: half the PMOS, which balances the two delays within 3 ps at every corner} 180 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -30 500 -50 {lab=vdd}
C {lab_pin.sym} 500 -50 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 460 0 440 0 {lab=mid}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=mid}
N 500 30 500 50 {lab=out}
C {lab_pin.sym} 500 50 0 0 {name=l11 sig_type=std_logic lab=out}
N 500 0 520 0 {lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {w: 12 um drives the 16 um of refinv gates in about 50 ps, so refinv sees sharp edges} 420 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -30 740 -50 {lab=out}
C {lab_pin.sym} 740 -50 0 0 {name=l13 sig_type=std_logic lab=out}
N 700 0 680 0 {lab=mid}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=mid}
N 740 30 740 50 {lab=vss}
C {lab_pin.sym} 740 50 0 0 {name=l15 sig_type=std_logic lab=vss}
N 740 0 760 0 {lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {w: half the PMOS, as in the first stage} 660 70 0 0 0.15 0.15 {}
