* Closed-loop step of the core in its hold configuration
* The deck adds the phase sources (ph1, ph1b, ph1e, ph1eb, ph2, ph2b, ph2e, ph2eb, ph2l, ph2lb)
* and the input sources (srcp, srcn), and sets rate.

* supplies and references
vsup vdd 0 {vdd}
vrefs refs 0 {vdd}
iref refs iref 10u
rref refs iref 10meg
vvcm vcms 0 0.9
rvcm vcms vcm 100
cvcm vcm 0 20p
erate rates 0 vdd 0 {rate}
rrate rates rate 1k

* input behind 100 ohm a side
rinp srcp inp 100
rinn srcn inn 100

* bias, switched-capacitor stage and core as in genfold_sh
xbias vdd 0 iref rate vbn vbnc vbp vbpf vcmb genfold_bias
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xs1p inp botp ph1 ph1b vdd 0 genfold_tg_in
xs1n inn botn ph1 ph1b vdd 0 genfold_tg_in
xs3p topp vcm ph1e ph1eb vdd 0 genfold_tg_cm
xs3n topn vcm ph1e ph1eb vdd 0 genfold_tg_cm
xs2p botp outp ph2 ph2b vdd 0 genfold_tg_fb
xs2n botn outn ph2 ph2b vdd 0 genfold_tg_fb
xs4 outp outn ph1 ph1b vdd 0 genfold_tg_rst
xcore vdd 0 topn topp outp outn cmc vbn vbnc vbp vbpf pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core
cwtp topp 0 4f
cwtn topn 0 4f
cwbp botp 0 6f
cwbn botn 0 6f
cwcm cmc 0 2f

* next stage as in the whole-circuit fixture
xlp outp lap ph2l ph2lb vdd 0 genfold_tg_in
xln outn lan ph2l ph2lb vdd 0 genfold_tg_in
xclp lap lbp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcln lan lbn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xbp lbp vcm ph2e ph2eb vdd 0 genfold_tg_cm
xbn lbn vcm ph2e ph2eb vdd 0 genfold_tg_cm
xrap lap vcm ph2lb ph2l vdd 0 genfold_tg_cm
xran lan vcm ph2lb ph2l vdd 0 genfold_tg_cm
xrbp lbp vcm ph2lb ph2l vdd 0 genfold_tg_cm
xrbn lbn vcm ph2lb ph2l vdd 0 genfold_tg_cm

