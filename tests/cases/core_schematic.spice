* core as a hierarchy of leaf cells, with four sampling units a side
.subckt scin vin vref topp topn ph1 ph2 smp vcm vss
XC1 topp botp cap_cmim w=4.95u l=4.95u m=1
XC2 topp botp cap_cmim w=4.95u l=4.95u m=1
XC3 topp botp cap_cmim w=4.95u l=4.95u m=1
XC4 topp botp cap_cmim w=4.95u l=4.95u m=1
XC5 topn botn cap_cmim w=4.95u l=4.95u m=1
XC6 topn botn cap_cmim w=4.95u l=4.95u m=1
XC7 topn botn cap_cmim w=4.95u l=4.95u m=1
XC8 topn botn cap_cmim w=4.95u l=4.95u m=1
XM1 vin ph1 botp vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM3 vref ph2 botp vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM5 topp smp vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC9 botp vss cparasitic C=2f
.ends
.subckt oos inp inn outp outn rst vcmx vdd vss
XC1 outp inp cap_cmim w=11.5u l=11.5u m=1
XC2 outn inn cap_cmim w=11.5u l=11.5u m=1
XM1 outp rst vcmx vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
.subckt preamp inp inn outp outn vbn vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.2u ng=2 m=1
XR1 vdd outn vss rppd w=0.5u l=26u m=1 b=0
.ends
.subckt core vin vref ph1 ph2 smp rst2 rst3 latch dout vbn vcm vcm2 vcm3 vdd vss
xscin vin vref topp topn ph1 ph2 smp vcm vss scin
xpre1 topn topp o1p o1n vbn vdd vss preamp
xoos1 o1p o1n a2p a2n rst2 vcm2 vdd vss oos
xoos2 o2p o2n a3p a3n rst3 vcm3 vdd vss oos
xctp topp vss cparasitic C=3f
.ends core
