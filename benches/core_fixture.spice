* Core bench fixture
* Included by the benches of genfold_core and of the hold stage, which add the core and their servos.

* supplies and references
vsup vdd 0 {vdd}
vrefs refs 0 {vdd}
iref refs iref 10u
rref refs iref 10meg
erate rates 0 vdd 0 1
rrate rates rate 1k
vvcm vcms 0 0.9
rvcm vcms vcm 100
cvcm vcm 0 20p

* CMFB phases, each a fraction 0 or 1 of VDD, set to hold: PH2 high, PH1 low
eph1 ph1s 0 vdd 0 0
rph1 ph1s ph1 50
eph1b ph1bs 0 vdd 0 1
rph1b ph1bs ph1b 50
eph2 ph2s 0 vdd 0 1
rph2 ph2s ph2 50
eph2b ph2bs 0 vdd 0 0
rph2b ph2bs ph2b 50

* bias from IREF
.include $ROOT/build/netlist/genfold_bias.spice
xb vdd 0 iref rate vbn vbnc vbp vbpf vcmb genfold_bias

* operating points started near the bias levels
* From scratch each op, and the op of each ac, noise or dc analysis, takes over a thousand
* iterations of gmin stepping: the bias at RATE = 0, and the benches' servos, whose tanh limits
* leave Newton without a slope. A nodeset on the node start turns on a 1 kS pull of each node toward
* its start source for the first iterations only, so the start values can be altered between
* analyses, which a nodeset's own cannot, and leave the result as it is. With them near, an op takes
* about twenty iterations. The resistor makes no noise, so the pulls stay out of noise analyses.
rstart start 0 1 noisy=0
.nodeset v(start)=1
vstart_vbn start_vbn 0 dc 0.7
vstart_vbnc start_vbnc 0 dc 0.9
vstart_vbp start_vbp 0 dc 0.75
vstart_vbpf start_vbpf 0 dc 0.9
vstart_vcmb start_vcmb 0 dc 0.65
bstart_vbn 0 vbn i=v(start)*1e3*(v(start_vbn)-v(vbn))
bstart_vbnc 0 vbnc i=v(start)*1e3*(v(start_vbnc)-v(vbnc))
bstart_vbp 0 vbp i=v(start)*1e3*(v(start_vbp)-v(vbp))
bstart_vbpf 0 vbpf i=v(start)*1e3*(v(start_vbpf)-v(vbpf))
bstart_vcmb 0 vcmb i=v(start)*1e3*(v(start_vcmb)-v(vcmb))

