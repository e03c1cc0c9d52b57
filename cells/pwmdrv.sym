v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 180 80 180 {}
L 4 -80 0 -80 180 {}
L 4 80 0 80 180 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in dir=in sim_pinnumber=1}
L 4 -100 30 -80 30 {}
T {in} -75 24 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=out dir=out sim_pinnumber=2}
L 4 100 30 80 30 {}
T {out} 75 24 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vdd dir=inout sim_pinnumber=3}
L 4 100 70 80 70 {}
T {vdd} 75 64 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=vss dir=inout sim_pinnumber=4}
L 4 100 150 80 150 {}
T {vss} 75 144 0 1 0.2 0.2 {}
T {@symname} -60 185 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
