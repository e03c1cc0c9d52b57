* flat core in the form of a C-only extraction, with one device per finger
.subckt core vin vref ph1 ph2 smp rst2 rst3 latch dout vbn vcm vcm2 vcm3 vdd vss
X0 vin ph1 xscin_botp vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 xscin_botp ph1 vin vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u
+ w=2u l=0.45u pre_layout=0
X2 vref ph2 xscin_botp vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X3 vcm smp topp vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X4 vcm2 rst2 a2p vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X5 vcm3 xoos2_rst a3p vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X6 xpre1_tail topp o1p vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.2u pre_layout=0
X7 topp xscin_botp cap_cmim l=4.95u w=4.95u
X8 vdd o1n vss rppd l=12.9u w=0.5u
Cw0 topp vss 1.2e-15
Cw1 xoos2_rst rst3 1e-18
.ends
* a cell beside the core with an hv device of its own
.subckt lshv in out vdd vddh vss
XMN1 a in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
.ends
