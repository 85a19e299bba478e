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
