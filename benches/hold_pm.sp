* hold_pm: differential loop gain in the hold configuration

.include $ROOT/benches/stage_fixture.spice

* core on the break at the top plates
xc vdd 0 gatep gaten outp outn cmc vbn vbnc vbp vbpf pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core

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

* outputs started at the servos' targets, as the fixture starts the bias
.nodeset v(outp)=0.9 v(outn)=0.9

.control
save outp outn cmc topp topn gatep gaten vbn vbnc vbp vbpf vcmb vbreakp#branch vbreakn#branch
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

  * write the loop gain for the datasheet's curve
  wrdata loop_{$rate}.dat loop_db loop_deg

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
