* noise: held output noise of the hold configuration, both rates

.include $ROOT/benches/stage_fixture.spice

* core on the top plates
xc vdd 0 topn topp outp outn cmc vbn vbnc vbp vbpf pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core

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

* outputs started at the servos' targets, as the fixture starts the bias
.nodeset v(outp)=0.9 v(outn)=0.9

.control
set wr_singlescale
set wr_vecnames

foreach level 1 0
  if $level = 1
    set rate = "5m"
  else
    set rate = "1m25"
  end
  alter erate gain=$level

  * start the later operating points at this rate's bias levels
  op
  let level_vbn = v(vbn)
  let level_vbnc = v(vbnc)
  let level_vbp = v(vbp)
  let level_vbpf = v(vbpf)
  let level_vcmb = v(vcmb)
  alter vstart_vbn dc = level_vbn
  alter vstart_vbnc dc = level_vbnc
  alter vstart_vbp dc = level_vbp
  alter vstart_vbpf dc = level_vbpf
  alter vstart_vcmb dc = level_vcmb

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

  * write the output noise density for the datasheet's curve
  * The spectrum is the plot made just before the current one, which holds the total.
  setplot previous
  wrdata noise_{$rate}.dat onoise_spectrum
  setplot next

  let total_uv = onoise_total*1e6
  echo "noise_amp_{$rate}_uv = $&total_uv"
  echo "noise_beta_{$rate} = $beta"
  echo "noise_cs_{$rate}_pf = $cs"
  echo "rate $rate: the held noise is an estimate from .noise of the hold configuration plus the sampled kT/C, 2kT/(beta Cs)"
end
.endc
.end
