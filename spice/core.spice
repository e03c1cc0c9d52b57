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

* wire loads on signal nets
xctp topp vss cparasitic C=3f
xctn topn vss cparasitic C=3f
xco1p o1p vss cparasitic C=5f
xco1n o1n vss cparasitic C=5f
xca2p a2p vss cparasitic C=3f
xca2n a2n vss cparasitic C=3f
xco2p o2p vss cparasitic C=5f
xco2n o2n vss cparasitic C=5f
xca3p a3p vss cparasitic C=3f
xca3n a3n vss cparasitic C=3f
xcdout dout vss cparasitic C=5f
xcdoutb doutb vss cparasitic C=2f

* wire loads on control and bias lines
xcph1 ph1 vss cparasitic C=10f
xcph2 ph2 vss cparasitic C=10f
xcsmp smp vss cparasitic C=8f
xcrst2 rst2 vss cparasitic C=5f
xcrst3 rst3 vss cparasitic C=5f
xclatch latch vss cparasitic C=5f
xcvbn vbn vss cparasitic C=5f
xcvcm vcm vss cparasitic C=5f
xcvcm2 vcm2 vss cparasitic C=5f
xcvcm3 vcm3 vss cparasitic C=5f

.ends core
