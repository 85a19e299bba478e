* Hold-stage bench fixture
* Included by the small-signal benches of the switched-capacitor stage, which add the core on the
* top plates (or on a break in them) and their servos.

.include $ROOT/benches/core_fixture.spice

* sampling, top-plate and load-reset phases, set to hold: PH2E high, PH1E and the reset low
eph1e ph1es 0 vdd 0 0
rph1e ph1es ph1e 50
eph1eb ph1ebs 0 vdd 0 1
rph1eb ph1ebs ph1eb 50
eph2e ph2es 0 vdd 0 1
rph2e ph2es ph2e 50
eph2eb ph2ebs 0 vdd 0 0
rph2eb ph2ebs ph2eb 50
erst rsts 0 vdd 0 0
rrst rsts rst 50
erstb rstbs 0 vdd 0 1
rrstb rstbs rstb 50

* input at mid-scale behind 100 ohm a side
vsrcp srcp 0 dc 0.9 ac 0
rinp srcp inp 100
vsrcn srcn 0 0.9
rinn srcn inn 100

* switched-capacitor stage of genfold_sh
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xs1p inp botp ph1 ph1b vdd 0 genfold_tg_in
xs1n inn botn ph1 ph1b vdd 0 genfold_tg_in
xs3p topp vcm ph1e ph1eb vdd 0 genfold_tg_cm
xs3n topn vcm ph1e ph1eb vdd 0 genfold_tg_cm
xs2p botp outp ph2 ph2b vdd 0 genfold_tg_fb
xs2n botn outn ph2 ph2b vdd 0 genfold_tg_fb
xs4 outp outn ph1 ph1b vdd 0 genfold_tg_rst
cwtp topp 0 4f
cwtn topn 0 4f
cwbp botp 0 6f
cwbn botn 0 6f
cwcm cmc 0 2f

* next stage, sampling in PH2 and reset to VCM in PH1
xlp outp loadp ph2e ph2eb vdd 0 genfold_tg_in
xln outn loadn ph2e ph2eb vdd 0 genfold_tg_in
xclp loadp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcln loadn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xrp loadp vcm rst rstb vdd 0 genfold_tg_cm
xrn loadn vcm rst rstb vdd 0 genfold_tg_cm
