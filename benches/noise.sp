* noise: held output noise of the hold configuration, both rates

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

* input at mid-scale behind 100 ohm a side
vsrcp srcp 0 dc 0.9 ac 0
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

* next stage in PH2
xlp outp loadp ph2e ph2eb vdd 0 genfold_tg_in
xln outn loadn ph2e ph2eb vdd 0 genfold_tg_in
xclp loadp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcln loadn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xrp loadp vcm rst rstb vdd 0 genfold_tg_cm
xrn loadn vcm rst rstb vdd 0 genfold_tg_cm

* differential test current into the outputs for the feedback factor
ioutp 0 outp dc 0 ac 0.5
ioutn 0 outn dc 0 ac -0.5

* one sampling capacitor alone, for its value as simulated
xcsample csample 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
vcsample csample 0 dc 0 ac 1

* DC servos on Vod, the top plates and CMC, each sensing through a 1 GH / 1 F low-pass
* The top-plate chokes are 1e15 H, because 1 GH resonates with Cs near 5 Hz and opens the hold
* loop below it, which would add a false peak to the output noise.
esensed sensed 0 outp outn 1
lsensed sensed sensedf 1G
csensed sensedf 0 1
eservop servop 0 value={0.9+0.05*tanh(1000*v(sensedf))}
eservon servon 0 value={0.9-0.05*tanh(1000*v(sensedf))}
lservop servop topp 1e15
lservon servon topn 1e15
esensec sensec 0 value={(v(outp)+v(outn))/2-0.9}
lsensec sensec sensecf 1G
csensec sensecf 0 1
ecmc cme 0 value={0.9+0.9*tanh(1000*v(sensecf)/0.9)}
lcmc cme cmc 1G

.control
foreach level 1 0
  if $level = 1
    set rate = "5m"
  else
    set rate = "1m25"
  end
  alter erate gain=$level

  op
  let vod_mv = (v(outp)-v(outn))*1e3
  let ocm = (v(outp)+v(outn))/2
  echo "rate $rate hold: Vod $&vod_mv mV, output common mode $&ocm V"

  * The top plates carry only capacitors in hold, so v(top)/v(bottom) under a differential test
  * current is Cs/(Cs + Cin + Cp). It is read at 1 MHz, inside the loop bandwidth.
  ac lin 1 1meg 1meg
  let beta = real((v(topp)-v(topn))/(v(botp)-v(botn)))
  let cs_pf = abs(imag(i(vcsample)))/(2*pi*1meg)*1e12
  set beta = "$&beta"
  set cs = "$&cs_pf"

  * differential output noise over the whole band
  noise v(outp,outn) vsrcp dec 20 1 10g
  let total_uv = onoise_total*1e6
  echo "noise_amp_{$rate}_uv = $&total_uv"
  echo "noise_beta_{$rate} = $beta"
  echo "noise_cs_{$rate}_pf = $cs"
  echo "rate $rate: the held noise is an estimate from .noise of the hold configuration plus the sampled kT/C, 2kT/(beta Cs)"
end
.endc
.end
