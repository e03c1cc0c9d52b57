v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {opin.sym} -200 120 0 0 {name=p4 lab=q}
C {opin.sym} -200 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.15u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=xa}
C {lab_pin.sym} 220 -50 0 0 {name=l0_D sig_type=std_logic lab=xa}
N 180 0 160 0 {lab=inp}
C {lab_pin.sym} 160 0 0 0 {name=l0_G sig_type=std_logic lab=inp}
N 220 30 220 50 {lab=tail}
C {lab_pin.sym} 220 50 0 0 {name=l0_S sig_type=std_logic lab=tail}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l0_B sig_type=std_logic lab=vss}
T {w: input pair, two 2u units a side, offset over preamp gain stays small} 160 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M27
l=0.15u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -330 220 -350 {lab=xa}
C {lab_pin.sym} 220 -350 0 0 {name=l27_D sig_type=std_logic lab=xa}
N 180 -300 160 -300 {lab=inp}
C {lab_pin.sym} 160 -300 0 0 {name=l27_G sig_type=std_logic lab=inp}
N 220 -270 220 -250 {lab=tail}
C {lab_pin.sym} 220 -250 0 0 {name=l27_S sig_type=std_logic lab=tail}
N 220 -300 240 -300 {lab=vss}
C {lab_pin.sym} 240 -300 0 1 {name=l27_B sig_type=std_logic lab=vss}
T {second unit of M1, common centroid with M2} 160 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.15u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -30 520 -50 {lab=xb}
C {lab_pin.sym} 520 -50 0 0 {name=l1_D sig_type=std_logic lab=xb}
N 480 0 460 0 {lab=inn}
C {lab_pin.sym} 460 0 0 0 {name=l1_G sig_type=std_logic lab=inn}
N 520 30 520 50 {lab=tail}
C {lab_pin.sym} 520 50 0 0 {name=l1_S sig_type=std_logic lab=tail}
N 520 0 540 0 {lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l1_B sig_type=std_logic lab=vss}
T {w: matched to M1} 460 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M28
l=0.15u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -330 520 -350 {lab=xb}
C {lab_pin.sym} 520 -350 0 0 {name=l28_D sig_type=std_logic lab=xb}
N 480 -300 460 -300 {lab=inn}
C {lab_pin.sym} 460 -300 0 0 {name=l28_G sig_type=std_logic lab=inn}
N 520 -270 520 -250 {lab=tail}
C {lab_pin.sym} 520 -250 0 0 {name=l28_S sig_type=std_logic lab=tail}
N 520 -300 540 -300 {lab=vss}
C {lab_pin.sym} 540 -300 0 1 {name=l28_B sig_type=std_logic lab=vss}
T {second unit of M2} 460 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M0
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -30 820 -50 {lab=tail}
C {lab_pin.sym} 820 -50 0 0 {name=l2_D sig_type=std_logic lab=tail}
N 780 0 760 0 {lab=clk}
C {lab_pin.sym} 760 0 0 0 {name=l2_G sig_type=std_logic lab=clk}
N 820 30 820 50 {lab=vss}
C {lab_pin.sym} 820 50 0 0 {name=l2_S sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l2_B sig_type=std_logic lab=vss}
T {w: tail switch sets the integration current} 760 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -30 1120 -50 {lab=la}
C {lab_pin.sym} 1120 -50 0 0 {name=l3_D sig_type=std_logic lab=la}
N 1080 0 1060 0 {lab=lb}
C {lab_pin.sym} 1060 0 0 0 {name=l3_G sig_type=std_logic lab=lb}
N 1120 30 1120 50 {lab=xa}
C {lab_pin.sym} 1120 50 0 0 {name=l3_S sig_type=std_logic lab=xa}
N 1120 0 1140 0 {lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l3_B sig_type=std_logic lab=vss}
T {w: cross-coupled nmos for regeneration} 1060 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 -30 1420 -50 {lab=lb}
C {lab_pin.sym} 1420 -50 0 0 {name=l4_D sig_type=std_logic lab=lb}
N 1380 0 1360 0 {lab=la}
C {lab_pin.sym} 1360 0 0 0 {name=l4_G sig_type=std_logic lab=la}
N 1420 30 1420 50 {lab=xb}
C {lab_pin.sym} 1420 50 0 0 {name=l4_S sig_type=std_logic lab=xb}
N 1420 0 1440 0 {lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l4_B sig_type=std_logic lab=vss}
T {w: matched to M3} 1360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 30 1720 10 {lab=la}
C {lab_pin.sym} 1720 10 0 0 {name=l5_D sig_type=std_logic lab=la}
N 1680 0 1660 0 {lab=lb}
C {lab_pin.sym} 1660 0 0 0 {name=l5_G sig_type=std_logic lab=lb}
N 1720 -30 1720 -10 {lab=vdd}
C {lab_pin.sym} 1720 -10 0 0 {name=l5_S sig_type=std_logic lab=vdd}
N 1720 0 1740 0 {lab=vdd}
C {lab_pin.sym} 1740 0 0 1 {name=l5_B sig_type=std_logic lab=vdd}
T {w: cross-coupled pmos} 1660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 330 220 310 {lab=lb}
C {lab_pin.sym} 220 310 0 0 {name=l6_D sig_type=std_logic lab=lb}
N 180 300 160 300 {lab=la}
C {lab_pin.sym} 160 300 0 0 {name=l6_G sig_type=std_logic lab=la}
N 220 270 220 290 {lab=vdd}
C {lab_pin.sym} 220 290 0 0 {name=l6_S sig_type=std_logic lab=vdd}
N 220 300 240 300 {lab=vdd}
C {lab_pin.sym} 240 300 0 1 {name=l6_B sig_type=std_logic lab=vdd}
T {w: matched to M5} 160 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 330 520 310 {lab=la}
C {lab_pin.sym} 520 310 0 0 {name=l7_D sig_type=std_logic lab=la}
N 480 300 460 300 {lab=clk}
C {lab_pin.sym} 460 300 0 0 {name=l7_G sig_type=std_logic lab=clk}
N 520 270 520 290 {lab=vdd}
C {lab_pin.sym} 520 290 0 0 {name=l7_S sig_type=std_logic lab=vdd}
N 520 300 540 300 {lab=vdd}
C {lab_pin.sym} 540 300 0 1 {name=l7_B sig_type=std_logic lab=vdd}
T {w: precharge within 1 ns at ss_cold} 460 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 330 820 310 {lab=lb}
C {lab_pin.sym} 820 310 0 0 {name=l8_D sig_type=std_logic lab=lb}
N 780 300 760 300 {lab=clk}
C {lab_pin.sym} 760 300 0 0 {name=l8_G sig_type=std_logic lab=clk}
N 820 270 820 290 {lab=vdd}
C {lab_pin.sym} 820 290 0 0 {name=l8_S sig_type=std_logic lab=vdd}
N 820 300 840 300 {lab=vdd}
C {lab_pin.sym} 840 300 0 1 {name=l8_B sig_type=std_logic lab=vdd}
T {w: precharge} 760 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 330 1120 310 {lab=xa}
C {lab_pin.sym} 1120 310 0 0 {name=l9_D sig_type=std_logic lab=xa}
N 1080 300 1060 300 {lab=clk}
C {lab_pin.sym} 1060 300 0 0 {name=l9_G sig_type=std_logic lab=clk}
N 1120 270 1120 290 {lab=vdd}
C {lab_pin.sym} 1120 290 0 0 {name=l9_S sig_type=std_logic lab=vdd}
N 1120 300 1140 300 {lab=vdd}
C {lab_pin.sym} 1140 300 0 1 {name=l9_B sig_type=std_logic lab=vdd}
T {w: precharge of the pair drain removes memory} 1060 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 330 1420 310 {lab=xb}
C {lab_pin.sym} 1420 310 0 0 {name=l10_D sig_type=std_logic lab=xb}
N 1380 300 1360 300 {lab=clk}
C {lab_pin.sym} 1360 300 0 0 {name=l10_G sig_type=std_logic lab=clk}
N 1420 270 1420 290 {lab=vdd}
C {lab_pin.sym} 1420 290 0 0 {name=l10_S sig_type=std_logic lab=vdd}
N 1420 300 1440 300 {lab=vdd}
C {lab_pin.sym} 1440 300 0 1 {name=l10_B sig_type=std_logic lab=vdd}
T {w: precharge of the pair drain} 1360 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 330 1720 310 {lab=sa}
C {lab_pin.sym} 1720 310 0 0 {name=l11_D sig_type=std_logic lab=sa}
N 1680 300 1660 300 {lab=la}
C {lab_pin.sym} 1660 300 0 0 {name=l11_G sig_type=std_logic lab=la}
N 1720 270 1720 290 {lab=vdd}
C {lab_pin.sym} 1720 290 0 0 {name=l11_S sig_type=std_logic lab=vdd}
N 1720 300 1740 300 {lab=vdd}
C {lab_pin.sym} 1740 300 0 1 {name=l11_B sig_type=std_logic lab=vdd}
T {w: buffer, equal load on la whatever the SR state} 1660 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 570 220 550 {lab=sa}
C {lab_pin.sym} 220 550 0 0 {name=l12_D sig_type=std_logic lab=sa}
N 180 600 160 600 {lab=la}
C {lab_pin.sym} 160 600 0 0 {name=l12_G sig_type=std_logic lab=la}
N 220 630 220 650 {lab=vss}
C {lab_pin.sym} 220 650 0 0 {name=l12_S sig_type=std_logic lab=vss}
N 220 600 240 600 {lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l12_B sig_type=std_logic lab=vss}
T {w: buffer nmos} 160 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 630 520 610 {lab=sb}
C {lab_pin.sym} 520 610 0 0 {name=l13_D sig_type=std_logic lab=sb}
N 480 600 460 600 {lab=lb}
C {lab_pin.sym} 460 600 0 0 {name=l13_G sig_type=std_logic lab=lb}
N 520 570 520 590 {lab=vdd}
C {lab_pin.sym} 520 590 0 0 {name=l13_S sig_type=std_logic lab=vdd}
N 520 600 540 600 {lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l13_B sig_type=std_logic lab=vdd}
T {w: mirror of M11} 460 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 570 820 550 {lab=sb}
C {lab_pin.sym} 820 550 0 0 {name=l14_D sig_type=std_logic lab=sb}
N 780 600 760 600 {lab=lb}
C {lab_pin.sym} 760 600 0 0 {name=l14_G sig_type=std_logic lab=lb}
N 820 630 820 650 {lab=vss}
C {lab_pin.sym} 820 650 0 0 {name=l14_S sig_type=std_logic lab=vss}
N 820 600 840 600 {lab=vss}
C {lab_pin.sym} 840 600 0 1 {name=l14_B sig_type=std_logic lab=vss}
T {w: mirror of M12} 760 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 630 1120 610 {lab=pa}
C {lab_pin.sym} 1120 610 0 0 {name=l15_D sig_type=std_logic lab=pa}
N 1080 600 1060 600 {lab=sb}
C {lab_pin.sym} 1060 600 0 0 {name=l15_G sig_type=std_logic lab=sb}
N 1120 570 1120 590 {lab=vdd}
C {lab_pin.sym} 1120 590 0 0 {name=l15_S sig_type=std_logic lab=vdd}
N 1120 600 1140 600 {lab=vdd}
C {lab_pin.sym} 1140 600 0 1 {name=l15_B sig_type=std_logic lab=vdd}
T {w: NOR series pull-up} 1060 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 630 1420 610 {lab=qi}
C {lab_pin.sym} 1420 610 0 0 {name=l16_D sig_type=std_logic lab=qi}
N 1380 600 1360 600 {lab=qib}
C {lab_pin.sym} 1360 600 0 0 {name=l16_G sig_type=std_logic lab=qib}
N 1420 570 1420 590 {lab=pa}
C {lab_pin.sym} 1420 590 0 0 {name=l16_S sig_type=std_logic lab=pa}
N 1420 600 1440 600 {lab=vdd}
C {lab_pin.sym} 1440 600 0 1 {name=l16_B sig_type=std_logic lab=vdd}
T {w: NOR series pull-up} 1360 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M17
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1720 570 1720 550 {lab=qi}
C {lab_pin.sym} 1720 550 0 0 {name=l17_D sig_type=std_logic lab=qi}
N 1680 600 1660 600 {lab=sb}
C {lab_pin.sym} 1660 600 0 0 {name=l17_G sig_type=std_logic lab=sb}
N 1720 630 1720 650 {lab=vss}
C {lab_pin.sym} 1720 650 0 0 {name=l17_S sig_type=std_logic lab=vss}
N 1720 600 1740 600 {lab=vss}
C {lab_pin.sym} 1740 600 0 1 {name=l17_B sig_type=std_logic lab=vss}
T {w: NOR pull-down} 1660 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 870 220 850 {lab=qi}
C {lab_pin.sym} 220 850 0 0 {name=l18_D sig_type=std_logic lab=qi}
N 180 900 160 900 {lab=qib}
C {lab_pin.sym} 160 900 0 0 {name=l18_G sig_type=std_logic lab=qib}
N 220 930 220 950 {lab=vss}
C {lab_pin.sym} 220 950 0 0 {name=l18_S sig_type=std_logic lab=vss}
N 220 900 240 900 {lab=vss}
C {lab_pin.sym} 240 900 0 1 {name=l18_B sig_type=std_logic lab=vss}
T {w: NOR pull-down} 160 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 930 520 910 {lab=pb}
C {lab_pin.sym} 520 910 0 0 {name=l19_D sig_type=std_logic lab=pb}
N 480 900 460 900 {lab=sa}
C {lab_pin.sym} 460 900 0 0 {name=l19_G sig_type=std_logic lab=sa}
N 520 870 520 890 {lab=vdd}
C {lab_pin.sym} 520 890 0 0 {name=l19_S sig_type=std_logic lab=vdd}
N 520 900 540 900 {lab=vdd}
C {lab_pin.sym} 540 900 0 1 {name=l19_B sig_type=std_logic lab=vdd}
T {w: mirror of M15} 460 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M20
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 930 820 910 {lab=qib}
C {lab_pin.sym} 820 910 0 0 {name=l20_D sig_type=std_logic lab=qib}
N 780 900 760 900 {lab=qi}
C {lab_pin.sym} 760 900 0 0 {name=l20_G sig_type=std_logic lab=qi}
N 820 870 820 890 {lab=pb}
C {lab_pin.sym} 820 890 0 0 {name=l20_S sig_type=std_logic lab=pb}
N 820 900 840 900 {lab=vdd}
C {lab_pin.sym} 840 900 0 1 {name=l20_B sig_type=std_logic lab=vdd}
T {w: mirror of M16} 760 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 870 1120 850 {lab=qib}
C {lab_pin.sym} 1120 850 0 0 {name=l21_D sig_type=std_logic lab=qib}
N 1080 900 1060 900 {lab=sa}
C {lab_pin.sym} 1060 900 0 0 {name=l21_G sig_type=std_logic lab=sa}
N 1120 930 1120 950 {lab=vss}
C {lab_pin.sym} 1120 950 0 0 {name=l21_S sig_type=std_logic lab=vss}
N 1120 900 1140 900 {lab=vss}
C {lab_pin.sym} 1140 900 0 1 {name=l21_B sig_type=std_logic lab=vss}
T {w: mirror of M17} 1060 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 870 1420 850 {lab=qib}
C {lab_pin.sym} 1420 850 0 0 {name=l22_D sig_type=std_logic lab=qib}
N 1380 900 1360 900 {lab=qi}
C {lab_pin.sym} 1360 900 0 0 {name=l22_G sig_type=std_logic lab=qi}
N 1420 930 1420 950 {lab=vss}
C {lab_pin.sym} 1420 950 0 0 {name=l22_S sig_type=std_logic lab=vss}
N 1420 900 1440 900 {lab=vss}
C {lab_pin.sym} 1440 900 0 1 {name=l22_B sig_type=std_logic lab=vss}
T {w: mirror of M18} 1360 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 930 1720 910 {lab=q}
C {lab_pin.sym} 1720 910 0 0 {name=l23_D sig_type=std_logic lab=q}
N 1680 900 1660 900 {lab=qib}
C {lab_pin.sym} 1660 900 0 0 {name=l23_G sig_type=std_logic lab=qib}
N 1720 870 1720 890 {lab=vdd}
C {lab_pin.sym} 1720 890 0 0 {name=l23_S sig_type=std_logic lab=vdd}
N 1720 900 1740 900 {lab=vdd}
C {lab_pin.sym} 1740 900 0 1 {name=l23_B sig_type=std_logic lab=vdd}
T {w: drives one standard-cell input} 1660 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 1170 220 1150 {lab=q}
C {lab_pin.sym} 220 1150 0 0 {name=l24_D sig_type=std_logic lab=q}
N 180 1200 160 1200 {lab=qib}
C {lab_pin.sym} 160 1200 0 0 {name=l24_G sig_type=std_logic lab=qib}
N 220 1230 220 1250 {lab=vss}
C {lab_pin.sym} 220 1250 0 0 {name=l24_S sig_type=std_logic lab=vss}
N 220 1200 240 1200 {lab=vss}
C {lab_pin.sym} 240 1200 0 1 {name=l24_B sig_type=std_logic lab=vss}
T {w: output inverter} 160 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M25
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 1230 520 1210 {lab=qb}
C {lab_pin.sym} 520 1210 0 0 {name=l25_D sig_type=std_logic lab=qb}
N 480 1200 460 1200 {lab=qi}
C {lab_pin.sym} 460 1200 0 0 {name=l25_G sig_type=std_logic lab=qi}
N 520 1170 520 1190 {lab=vdd}
C {lab_pin.sym} 520 1190 0 0 {name=l25_S sig_type=std_logic lab=vdd}
N 520 1200 540 1200 {lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l25_B sig_type=std_logic lab=vdd}
T {w: balances the SR load} 460 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 1170 820 1150 {lab=qb}
C {lab_pin.sym} 820 1150 0 0 {name=l26_D sig_type=std_logic lab=qb}
N 780 1200 760 1200 {lab=qi}
C {lab_pin.sym} 760 1200 0 0 {name=l26_G sig_type=std_logic lab=qi}
N 820 1230 820 1250 {lab=vss}
C {lab_pin.sym} 820 1250 0 0 {name=l26_S sig_type=std_logic lab=vss}
N 820 1200 840 1200 {lab=vss}
C {lab_pin.sym} 840 1200 0 1 {name=l26_B sig_type=std_logic lab=vss}
T {w: output inverter} 760 1275 0 0 0.2 0.2 {}
