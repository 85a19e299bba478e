* hold_pm: differential loop gain in the hold configuration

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

* hold phase: PH2 and PH2E high, PH1, PH1E and the load reset low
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

* input held at mid-scale behind 100 ohm a side
vsrcp srcp 0 0.9
rinp srcp inp 100
vsrcn srcn 0 0.9
rinn srcn inn 100

* hold configuration of genfold_sh, top plates split from the core inputs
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
xc vdd 0 gatep gaten outp outn cmc vbn vbnc vbp vbpf rate pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core
cwtp topp 0 4f
cwtn topn 0 4f
cwbp botp 0 6f
cwbn botn 0 6f
cwcm cmc 0 2f

* next stage in PH2
xlp outp loadp ph2e ph2eb vdd 0 genfold_tg_in
xln outn loadn ph2e ph2eb vdd 0 genfold_tg_in
xclp loadp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcln loadn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xrp loadp vcm rst rstb vdd 0 genfold_tg_cm
xrn loadn vcm rst rstb vdd 0 genfold_tg_cm

* break at each top plate for voltage and current injection
vbreakp gaten topp dc 0 ac 0
vbreakn gatep topn dc 0 ac 0
ibreakp 0 gaten dc 0 ac 0
ibreakn 0 gatep dc 0 ac 0

* DC servos on Vod, the core inputs and CMC
* Each senses through a 1 GH / 1 F low-pass and drives through 1 GH, so none acts in AC.
esensed sensed 0 outp outn 1
lsensed sensed sensedf 1G
csensed sensedf 0 1
eservop servop 0 value={0.9-0.05*tanh(1000*v(sensedf))}
eservon servon 0 value={0.9+0.05*tanh(1000*v(sensedf))}
lservop servop gatep 1G
lservon servon gaten 1G
esensec sensec 0 value={(v(outp)+v(outn))/2-0.9}
lsensec sensec sensecf 1G
csensec sensecf 0 1
ecmc cme 0 value={0.9+0.9*tanh(1000*v(sensecf)/0.9)}
lcmc cme cmc 1G

.control
save outp outn cmc topp topn gatep gaten vbreakp#branch vbreakn#branch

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
  echo "rate $rate hold: Vod $&vod_mv mV, output common mode $&ocm V, CMC $&cmc V"

  * voltage injection
  alter vbreakp ac=0.5
  alter vbreakn ac=-0.5
  alter ibreakp ac=0
  alter ibreakn ac=0
  ac dec 40 1k 10g
  let tv = -(v(topp)-v(topn))/(v(gaten)-v(gatep))
  set voltage_plot = $curplot

  * current injection
  alter vbreakp ac=0
  alter vbreakn ac=0
  alter ibreakp ac=0.5
  alter ibreakn ac=-0.5
  ac dec 40 1k 10g
  let iy = i(vbreakp)-i(vbreakn)
  let ti = iy/(1-iy)

  * combine both injections (Middlebrook), which keeps the core's input load in the loop
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let low_db = loop_db[0]
  echo "rate $rate: loop gain $&low_db dB at 1 kHz"
  meas ac ugf_{$rate}_hz when loop_db=0 fall=1
  meas ac phase_{$rate}_deg find loop_deg at=ugf_{$rate}_hz
  let pm = 180+phase_{$rate}_deg
  let ugf = ugf_{$rate}_hz/1e6
  echo "pm_{$rate}_deg = $&pm"
  echo "ugf_{$rate}_mhz = $&ugf"
end
.endc
.end
