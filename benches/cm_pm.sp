* cm_pm: common-mode loop gain through the CMFB capacitors, track and hold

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

* phases, each a fraction 0 or 1 of VDD set in the control section
eph1 ph1s 0 vdd 0 0
rph1 ph1s ph1 50
eph1b ph1bs 0 vdd 0 1
rph1b ph1bs ph1b 50
eph1e ph1es 0 vdd 0 0
rph1e ph1es ph1e 50
eph1eb ph1ebs 0 vdd 0 1
rph1eb ph1ebs ph1eb 50
eph2 ph2s 0 vdd 0 1
rph2 ph2s ph2 50
eph2b ph2bs 0 vdd 0 0
rph2b ph2bs ph2b 50
eph2e ph2es 0 vdd 0 1
rph2e ph2es ph2e 50
eph2eb ph2ebs 0 vdd 0 0
rph2eb ph2ebs ph2eb 50
erst rsts 0 vdd 0 0
rrst rsts rst 50
erstb rstbs 0 vdd 0 1
rrstb rstbs rstb 50

* input at mid-scale behind 100 ohm a side
vsrcp srcp 0 0.9
rinp srcp inp 100
vsrcn srcn 0 0.9
rinn srcn inn 100

* switched-capacitor stage of genfold_sh
xb vdd 0 iref rate vbn vbnc vbp vbpf vcmb genfold_bias
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xs1p inp botp ph1 ph1b vdd 0 genfold_tg_in
xs1n inn botn ph1 ph1b vdd 0 genfold_tg_in
xs3p topp vcm ph1e ph1eb vdd 0 genfold_tg_cm
xs3n topn vcm ph1e ph1eb vdd 0 genfold_tg_cm
xs2p botp outp ph2 ph2b vdd 0 genfold_tg_fb
xs2n botn outn ph2 ph2b vdd 0 genfold_tg_fb
xs4 outp outn ph1 ph1b vdd 0 genfold_tg_rst
xc vdd 0 topn topp outp outn cmc vbn vbnc vbp vbpf rate pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core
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

* test currents: common mode into both outputs, and into CMC
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0
icmc 0 cmc dc 0 ac 0

* DC servos on Vod, the top plates and CMC
* Each senses through a 1 GH / 1 F low-pass and drives through 1 GH, so none acts in AC.
* The top-plate servo sets Vod to 0 in hold. Its gain is 0 in track, where S3 holds the top plates at VCM.
esensed sensed 0 outp outn 1
lsensed sensed sensedf 1G
csensed sensedf 0 1
eservod servod 0 sensedf 0 1000
eservop servop 0 value={0.9+0.05*tanh(v(servod))}
eservon servon 0 value={0.9-0.05*tanh(v(servod))}
lservop servop topp 1G
lservon servon topn 1G
esensec sensec 0 value={(v(outp)+v(outn))/2-0.9}
lsensec sensec sensecf 1G
csensec sensecf 0 1
ecmc cme 0 value={0.9+0.9*tanh(1000*v(sensecf)/0.9)}
lcmc cme cmc 1G

.control
save outp outn cmc

foreach phase 1 2
  if $phase = 1
    set config = "ph1"
    alter eph1 gain=1
    alter eph1b gain=0
    alter eph1e gain=1
    alter eph1eb gain=0
    alter eph2 gain=0
    alter eph2b gain=1
    alter eph2e gain=0
    alter eph2eb gain=1
    alter erst gain=1
    alter erstb gain=0
    alter eservod gain=0
  else
    set config = "ph2"
    alter eph1 gain=0
    alter eph1b gain=1
    alter eph1e gain=0
    alter eph1eb gain=1
    alter eph2 gain=1
    alter eph2b gain=0
    alter eph2e gain=1
    alter eph2eb gain=0
    alter erst gain=0
    alter erstb gain=1
    alter eservod gain=1000
  end

  foreach level 1 0
    if $level = 1
      set rate = "5m"
    else
      set rate = "1m25"
    end
    alter erate gain=$level

    * operating point
    op
    let vod_mv = (v(outp)-v(outn))*1e3
    let ocm = (v(outp)+v(outn))/2
    let cmc = v(cmc)
    echo "$config, rate $rate: Vod $&vod_mv mV, output common mode $&ocm V, CMC $&cmc V"

    * impedances from a common-mode current into the outputs, then from a current into CMC
    alter ioutp ac=0.5
    alter ioutn ac=0.5
    alter icmc ac=0
    ac dec 40 1k 10g
    let zoo = (v(outp)+v(outn))/2
    let zco = v(cmc)
    set output_plot = $curplot
    alter ioutp ac=0
    alter ioutn ac=0
    alter icmc ac=1
    ac dec 40 1k 10g
    let zoc = (v(outp)+v(outn))/2
    let zcc = v(cmc)
    let zoo = {$output_plot}.zoo
    let zco = {$output_plot}.zco
    alter icmc ac=0

    * The passive network between the outputs and CMC is reciprocal, so the part of the admittance
    * matrix that is not is the transconductance of the CMC sinks. Its return ratio is the loop gain.
    let det = zoo*zcc-zoc*zco
    let yoo = zcc/det
    let yoc = -zoc/det
    let yco = -zco/det
    let ycc = zoo/det
    let gm = yoc-yco
    let loop = -gm*yco/(yoo*ycc-yco*yco)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let low_db = loop_db[0]
    let gm_us = real(gm[0])*1e6
    echo "$config, rate $rate: loop gain $&low_db dB at 1 kHz, sink transconductance $&gm_us uS"
    meas ac ugf_{$config}_{$rate}_hz when loop_db=0 fall=1
    meas ac phase_{$config}_{$rate}_deg find loop_deg at=ugf_{$config}_{$rate}_hz
    let pm = 180+phase_{$config}_{$rate}_deg
    echo "pm_{$config}_{$rate}_deg = $&pm"
  end
end
.endc
.end
