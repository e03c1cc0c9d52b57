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
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1A w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 -30 0 -50 {lab=in}
C {lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=in}
N 0 30 0 50 {lab=r1a}
C {lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=r1a}
T {R1: four 100.1 kOhm segments, 400 kOhm at tt, so R1 C1 = 4 us} -60 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R1B w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 240 -30 240 -50 {lab=r1a}
C {lab_pin.sym} 240 -50 0 0 {name=l3 sig_type=std_logic lab=r1a}
N 240 30 240 50 {lab=r1b}
C {lab_pin.sym} 240 50 0 0 {name=l4 sig_type=std_logic lab=r1b}
T {R1 segment, as R1A} 180 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R1C w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 480 -30 480 -50 {lab=r1b}
C {lab_pin.sym} 480 -50 0 0 {name=l5 sig_type=std_logic lab=r1b}
N 480 30 480 50 {lab=r1c}
C {lab_pin.sym} 480 50 0 0 {name=l6 sig_type=std_logic lab=r1c}
T {R1 segment, as R1A} 420 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R1D w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 720 -30 720 -50 {lab=r1c}
C {lab_pin.sym} 720 -50 0 0 {name=l7 sig_type=std_logic lab=r1c}
N 720 30 720 50 {lab=mid}
C {lab_pin.sym} 720 50 0 0 {name=l8 sig_type=std_logic lab=mid}
T {R1 segment, as R1A} 660 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R2A w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 230 0 210 {lab=mid}
C {lab_pin.sym} 0 210 0 0 {name=l9 sig_type=std_logic lab=mid}
N 0 290 0 310 {lab=r2a}
C {lab_pin.sym} 0 310 0 0 {name=l10 sig_type=std_logic lab=r2a}
T {R2: sixteen 124.9 kOhm segments, 2 MOhm at tt, 5 R1} -60 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 240 260 0 0 {name=R2B w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 240 230 240 210 {lab=r2a}
C {lab_pin.sym} 240 210 0 0 {name=l11 sig_type=std_logic lab=r2a}
N 240 290 240 310 {lab=r2b}
C {lab_pin.sym} 240 310 0 0 {name=l12 sig_type=std_logic lab=r2b}
T {R2 segment, as R2A} 180 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 260 0 0 {name=R2C w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 480 230 480 210 {lab=r2b}
C {lab_pin.sym} 480 210 0 0 {name=l13 sig_type=std_logic lab=r2b}
N 480 290 480 310 {lab=r2c}
C {lab_pin.sym} 480 310 0 0 {name=l14 sig_type=std_logic lab=r2c}
T {R2 segment, as R2A} 420 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 260 0 0 {name=R2D w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 720 230 720 210 {lab=r2c}
C {lab_pin.sym} 720 210 0 0 {name=l15 sig_type=std_logic lab=r2c}
N 720 290 720 310 {lab=r2d}
C {lab_pin.sym} 720 310 0 0 {name=l16 sig_type=std_logic lab=r2d}
T {R2 segment, as R2A} 660 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=R2E w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 490 0 470 {lab=r2d}
C {lab_pin.sym} 0 470 0 0 {name=l17 sig_type=std_logic lab=r2d}
N 0 550 0 570 {lab=r2e}
C {lab_pin.sym} 0 570 0 0 {name=l18 sig_type=std_logic lab=r2e}
T {R2 segment, as R2A} -60 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 240 520 0 0 {name=R2F w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 240 490 240 470 {lab=r2e}
C {lab_pin.sym} 240 470 0 0 {name=l19 sig_type=std_logic lab=r2e}
N 240 550 240 570 {lab=r2f}
C {lab_pin.sym} 240 570 0 0 {name=l20 sig_type=std_logic lab=r2f}
T {R2 segment, as R2A} 180 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 520 0 0 {name=R2G w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 480 490 480 470 {lab=r2f}
C {lab_pin.sym} 480 470 0 0 {name=l21 sig_type=std_logic lab=r2f}
N 480 550 480 570 {lab=r2g}
C {lab_pin.sym} 480 570 0 0 {name=l22 sig_type=std_logic lab=r2g}
T {R2 segment, as R2A} 420 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 520 0 0 {name=R2H w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 720 490 720 470 {lab=r2g}
C {lab_pin.sym} 720 470 0 0 {name=l23 sig_type=std_logic lab=r2g}
N 720 550 720 570 {lab=r2h}
C {lab_pin.sym} 720 570 0 0 {name=l24 sig_type=std_logic lab=r2h}
T {R2 segment, as R2A} 660 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R2I w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 750 0 730 {lab=r2h}
C {lab_pin.sym} 0 730 0 0 {name=l25 sig_type=std_logic lab=r2h}
N 0 810 0 830 {lab=r2i}
C {lab_pin.sym} 0 830 0 0 {name=l26 sig_type=std_logic lab=r2i}
T {R2 segment, as R2A} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 240 780 0 0 {name=R2J w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 240 750 240 730 {lab=r2i}
C {lab_pin.sym} 240 730 0 0 {name=l27 sig_type=std_logic lab=r2i}
N 240 810 240 830 {lab=r2j}
C {lab_pin.sym} 240 830 0 0 {name=l28 sig_type=std_logic lab=r2j}
T {R2 segment, as R2A} 180 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 780 0 0 {name=R2K w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 480 750 480 730 {lab=r2j}
C {lab_pin.sym} 480 730 0 0 {name=l29 sig_type=std_logic lab=r2j}
N 480 810 480 830 {lab=r2k}
C {lab_pin.sym} 480 830 0 0 {name=l30 sig_type=std_logic lab=r2k}
T {R2 segment, as R2A} 420 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 780 0 0 {name=R2L w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 720 750 720 730 {lab=r2k}
C {lab_pin.sym} 720 730 0 0 {name=l31 sig_type=std_logic lab=r2k}
N 720 810 720 830 {lab=r2l}
C {lab_pin.sym} 720 830 0 0 {name=l32 sig_type=std_logic lab=r2l}
T {R2 segment, as R2A} 660 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=R2M w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 1010 0 990 {lab=r2l}
C {lab_pin.sym} 0 990 0 0 {name=l33 sig_type=std_logic lab=r2l}
N 0 1070 0 1090 {lab=r2m}
C {lab_pin.sym} 0 1090 0 0 {name=l34 sig_type=std_logic lab=r2m}
T {R2 segment, as R2A} -60 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 240 1040 0 0 {name=R2N w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 240 1010 240 990 {lab=r2m}
C {lab_pin.sym} 240 990 0 0 {name=l35 sig_type=std_logic lab=r2m}
N 240 1070 240 1090 {lab=r2n}
C {lab_pin.sym} 240 1090 0 0 {name=l36 sig_type=std_logic lab=r2n}
T {R2 segment, as R2A} 180 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 1040 0 0 {name=R2O w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 480 1010 480 990 {lab=r2n}
C {lab_pin.sym} 480 990 0 0 {name=l37 sig_type=std_logic lab=r2n}
N 480 1070 480 1090 {lab=r2o}
C {lab_pin.sym} 480 1090 0 0 {name=l38 sig_type=std_logic lab=r2o}
T {R2 segment, as R2A} 420 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 1040 0 0 {name=R2P w=0.5e-6 l=38.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 720 1010 720 990 {lab=r2o}
C {lab_pin.sym} 720 990 0 0 {name=l39 sig_type=std_logic lab=r2o}
N 720 1070 720 1090 {lab=out}
C {lab_pin.sym} 720 1090 0 0 {name=l40 sig_type=std_logic lab=out}
T {R2 segment, as R2A} 660 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C1A model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 0 1270 0 1250 {lab=mid}
C {lab_pin.sym} 0 1250 0 0 {name=l41 sig_type=std_logic lab=mid}
N 0 1330 0 1350 {lab=vss}
C {lab_pin.sym} 0 1350 0 0 {name=l42 sig_type=std_logic lab=vss}
T {C1: ten 1 pF units of 25.78 um, 10 pF with bottom plates on vss} -60 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 1300 0 0 {name=C1B model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 240 1270 240 1250 {lab=mid}
C {lab_pin.sym} 240 1250 0 0 {name=l43 sig_type=std_logic lab=mid}
N 240 1330 240 1350 {lab=vss}
C {lab_pin.sym} 240 1350 0 0 {name=l44 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} 180 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 1300 0 0 {name=C1C model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 480 1270 480 1250 {lab=mid}
C {lab_pin.sym} 480 1250 0 0 {name=l45 sig_type=std_logic lab=mid}
N 480 1330 480 1350 {lab=vss}
C {lab_pin.sym} 480 1350 0 0 {name=l46 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} 420 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=C1D model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 720 1270 720 1250 {lab=mid}
C {lab_pin.sym} 720 1250 0 0 {name=l47 sig_type=std_logic lab=mid}
N 720 1330 720 1350 {lab=vss}
C {lab_pin.sym} 720 1350 0 0 {name=l48 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} 660 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C1E model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 0 1530 0 1510 {lab=mid}
C {lab_pin.sym} 0 1510 0 0 {name=l49 sig_type=std_logic lab=mid}
N 0 1590 0 1610 {lab=vss}
C {lab_pin.sym} 0 1610 0 0 {name=l50 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} -60 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 1560 0 0 {name=C1F model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 240 1530 240 1510 {lab=mid}
C {lab_pin.sym} 240 1510 0 0 {name=l51 sig_type=std_logic lab=mid}
N 240 1590 240 1610 {lab=vss}
C {lab_pin.sym} 240 1610 0 0 {name=l52 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} 180 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 1560 0 0 {name=C1G model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 480 1530 480 1510 {lab=mid}
C {lab_pin.sym} 480 1510 0 0 {name=l53 sig_type=std_logic lab=mid}
N 480 1590 480 1610 {lab=vss}
C {lab_pin.sym} 480 1610 0 0 {name=l54 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} 420 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 1560 0 0 {name=C1H model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 720 1530 720 1510 {lab=mid}
C {lab_pin.sym} 720 1510 0 0 {name=l55 sig_type=std_logic lab=mid}
N 720 1590 720 1610 {lab=vss}
C {lab_pin.sym} 720 1610 0 0 {name=l56 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} 660 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C1I model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 0 1790 0 1770 {lab=mid}
C {lab_pin.sym} 0 1770 0 0 {name=l57 sig_type=std_logic lab=mid}
N 0 1850 0 1870 {lab=vss}
C {lab_pin.sym} 0 1870 0 0 {name=l58 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} -60 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 1820 0 0 {name=C1J model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 240 1790 240 1770 {lab=mid}
C {lab_pin.sym} 240 1770 0 0 {name=l59 sig_type=std_logic lab=mid}
N 240 1850 240 1870 {lab=vss}
C {lab_pin.sym} 240 1870 0 0 {name=l60 sig_type=std_logic lab=vss}
T {C1 unit, as C1A} 180 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 1820 0 0 {name=C2A model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 480 1790 480 1770 {lab=out}
C {lab_pin.sym} 480 1770 0 0 {name=l61 sig_type=std_logic lab=out}
N 480 1850 480 1870 {lab=vss}
C {lab_pin.sym} 480 1870 0 0 {name=l62 sig_type=std_logic lab=vss}
T {C2: two units like C1's, 2 pF, so R2 C2 = 4 us} 420 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 1820 0 0 {name=C2B model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
N 720 1790 720 1770 {lab=out}
C {lab_pin.sym} 720 1770 0 0 {name=l63 sig_type=std_logic lab=out}
N 720 1850 720 1870 {lab=vss}
C {lab_pin.sym} 720 1870 0 0 {name=l64 sig_type=std_logic lab=vss}
T {C2 unit, as C2A} 660 1890 0 0 0.15 0.15 {}
