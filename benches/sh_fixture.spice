* Whole-circuit fixture
* Included by the transient benches, which set period, rate, the supply ramp (start, ramp) and the input sources vsrcp and vsrcn.

* supplies and references
vsup vdd 0 pwl(0 {vdd*start} {ramp} {vdd})
vrefs refs 0 {vdd}
iref refs iref 10u
rref refs iref 10meg
vvcm vcms 0 0.9
rvcm vcms vcm 100
cvcm vcm 0 20p
vrate rates 0 {rate*vdd}
rrate rates rate 1k

* clock through 50 ohm, high (track) first
vclk clks 0 pulse({vdd} 0 {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk clks clk 50

* inputs through 100 ohm a side
rinp srcp inp 100
rinn srcn inn 100

xsh vdd 0 inp inn outp outn vcm iref clk rate ph2e ph2eb ph2l ph2lb genfold_sh

* next stage, a bottom-plate sampler run from the IP's pins: 1 pF behind a copy of S1
* PH2L closes the input switch and PH2E releases the far plate, whose fall sets the captured charge.
xlp outp lap ph2l ph2lb vdd 0 genfold_tg_in
xln outn lan ph2l ph2lb vdd 0 genfold_tg_in
xclp lap lbp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcln lan lbn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xbp lbp vcm ph2e ph2eb vdd 0 genfold_tg_cm
xbn lbn vcm ph2e ph2eb vdd 0 genfold_tg_cm

* reset both plates to VCM while PH2L is low, so each hold starts from an empty load
xrap lap vcm ph2lb ph2l vdd 0 genfold_tg_cm
xran lan vcm ph2lb ph2l vdd 0 genfold_tg_cm
xrbp lbp vcm ph2lb ph2l vdd 0 genfold_tg_cm
xrbn lbn vcm ph2lb ph2l vdd 0 genfold_tg_cm
