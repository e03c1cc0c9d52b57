v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
L 4 -80 0 -60 0 {}
T {ibias} -55 -5 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
L 4 60 0 80 0 {}
T {vbn} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vbp_h dir=out}
L 4 60 20 80 20 {}
T {vbp_h} 55 15 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vcm dir=out}
L 4 60 40 80 40 {}
T {vcm} 55 35 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vcm2 dir=out}
L 4 60 60 80 60 {}
T {vcm2} 55 55 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=vcm3 dir=out}
L 4 60 80 80 80 {}
T {vcm3} 55 75 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
L 4 60 100 80 100 {}
T {vdd} 55 95 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=vddh dir=inout}
L 4 60 120 80 120 {}
T {vddh} 55 115 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
L 4 60 140 80 140 {}
T {vss} 55 135 0 1 0.2 0.2 {}
T {@symname} -40 165 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
