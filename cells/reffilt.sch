v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=30.39e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
N 0 -30 0 -50 {lab=in}
C {lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=in}
N 0 30 0 50 {lab=mid}
C {lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=mid}
T {R1 400 kOhm at tt: R1 C1 = 4 us} -60 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
N 240 -30 240 -50 {lab=mid}
C {lab_pin.sym} 240 -50 0 0 {name=l3 sig_type=std_logic lab=mid}
N 240 30 240 50 {lab=vss}
C {lab_pin.sym} 240 50 0 0 {name=l4 sig_type=std_logic lab=vss}
T {C1 10 pF, bottom plate on vss} 180 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R2 w=0.5e-6 l=50.8e-6 model=rhigh body=vss spiceprefix=X b=11 m=1}
N 480 -30 480 -50 {lab=mid}
C {lab_pin.sym} 480 -50 0 0 {name=l5 sig_type=std_logic lab=mid}
N 480 30 480 50 {lab=out}
C {lab_pin.sym} 480 50 0 0 {name=l6 sig_type=std_logic lab=out}
T {R2 2 MOhm at tt: 5 R1 keeps the second pole off the first} 420 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 720 -30 720 -50 {lab=out}
C {lab_pin.sym} 720 -50 0 0 {name=l7 sig_type=std_logic lab=out}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 0 0 {name=l8 sig_type=std_logic lab=vss}
T {C2 2 pF: R2 C2 = 4 us} 660 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
N 0 230 0 210 {lab=mid}
C {lab_pin.sym} 0 210 0 0 {name=l9 sig_type=std_logic lab=mid}
N 0 290 0 310 {lab=vss}
C {lab_pin.sym} 0 310 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire load on the C1 plate} -60 330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 240 260 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
N 240 230 240 210 {lab=out}
C {lab_pin.sym} 240 210 0 0 {name=l11 sig_type=std_logic lab=out}
N 240 290 240 310 {lab=vss}
C {lab_pin.sym} 240 310 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wire load on the C2 plate} 180 330 0 0 0.15 0.15 {}
