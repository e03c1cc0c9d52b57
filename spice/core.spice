* skimpass comparator core

.subckt core vin vref ph1 ph2 smp rst2 rst3 latch dout vbn vcm vcm2 vcm3 vdd vss

* input sampler
xscin vin vref topp topn ph1 ph2 smp vcm vss scin

* first stage
* The inputs are crossed because topp falls when vin is above vref.
xpre1 topn topp o1p o1n vbn vdd vss preamp
xoos1 o1p o1n a2p a2n rst2 vcm2 vdd vss oos

* second stage
xpre2 a2p a2n o2p o2n vbn vdd vss preamp
xoos2 o2p o2n a3p a3n rst3 vcm3 vdd vss oos

* latch
xlatch a3p a3n latch dout doutb vdd vss strongarm

.ends core
