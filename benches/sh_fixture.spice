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

xsh vdd 0 inp inn outp outn vcm iref clk rate ph2e ph2eb genfold_sh

* next stage, a bottom-plate sampler: 1 pF behind a copy of S1, its far plate released by PH2E
* The input switch closes after PH2 starts and opens after PH2E, so only PH2E sets the captured charge.
* While CLK is high the input plate is reset to VCM, so each hold starts from an empty load.
xlp outp lap nsw nswb vdd 0 genfold_tg_in
xln outn lan nsw nswb vdd 0 genfold_tg_in
xclp lap lbp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcln lan lbn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xbp lbp vcm ph2e ph2eb vdd 0 genfold_tg_cm
xbn lbn vcm ph2e ph2eb vdd 0 genfold_tg_cm
vnsw nsws 0 pulse(0 {vdd} {period/2+2n} 0.2n 0.2n {period/2+1n} {period})
rnsw nsws nsw 50
vnswb nswbs 0 pulse({vdd} 0 {period/2+2n} 0.2n 0.2n {period/2+1n} {period})
rnswb nswbs nswb 50
xrp lap vcm rst rstb vdd 0 genfold_tg_cm
xrn lan vcm rst rstb vdd 0 genfold_tg_cm
vrst rsts 0 pulse(0 {vdd} {period+5n} 0.2n 0.2n {period/2-25n} {period})
rrst rsts rst 50
vrstb rstbs 0 pulse({vdd} 0 {period+5n} 0.2n 0.2n {period/2-25n} {period})
rrstb rstbs rstb 50
