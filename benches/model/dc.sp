* Open-loop DC transfer of the core for the model, both rates and three input common modes

.include $ROOT/benches/core_fixture.spice

* core with the positive-feedback joins closed
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core

* CMC servo on the output common mode, on through the sweep as the CMFB is through a hold
ecmsense cmerr 0 value={(v(outp)+v(outn))/2-0.9}
ecmgain cmctl 0 cmerr 0 1000
bcmc cme cref v=0.9*tanh(v(cmctl)/0.9)
vcref cref 0 dc 0.9
lcmc cme cmc 1G

* input common mode and the differential sweep
* The step node maps to input steps of 0.2 uV near zero, growing beyond 60 uV out to 5.9 mV, so
* the high-gain middle gets dense points and the tails few.
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5
vstep step 0 dc 0
bmap map 0 v=0.06*sinh(v(step)/0.3)
estep vd 0 map 0 1m

* outputs started at 0.9 V and start_vod apart, as the fixture starts the bias
vstart_vod start_vod 0 dc 0
bstart_outp 0 outp i=v(start)*1e3*(0.9+v(start_vod)/2-v(outp))
bstart_outn 0 outn i=v(start)*1e3*(0.9-v(start_vod)/2-v(outn))

* idle event device, so that each sweep point starts from the one before
aidle [0] [idle] adcidle
.model adcidle adc_bridge

.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn cmc vbn vbnc vbp vbpf vcmb
compose in_cm_mv values 810 900 990

* vectors carried across analyses, made before the first so that every plot sees them
let case_number = 0
let in_cm = 0
let tag = 0
let held_cmc = 0
let level_vbn = 0
let level_vbnc = 0
let level_vbp = 0
let level_vbpf = 0
let level_vcmb = 0
foreach level 1 0
  if $level = 1
    set rate = "5m"
  else
    set rate = "1m25"
  end
  alter erate gain=$level

  * start the later operating points at this rate's bias levels
  alter vstart_vod dc=0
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

  let case_number = 0
  while case_number < length(in_cm_mv)
    let in_cm = in_cm_mv[case_number]/1000
    let tag = in_cm_mv[case_number]
    alter vic dc=$&in_cm
    alter ecmgain gain=1000
    alter vcref dc=0.9
    alter vstep dc=0
    alter vstart_vod dc=0
    op
    let held_cmc = v(cmc)
    echo "rate $rate, input common mode $&in_cm V: CMC $&held_cmc V at mid-scale"
    alter vstart_vod dc=-1.2
    dc vstep -1.6 1.6 2m
    let vid = v(inp)-v(inn)
    let vod = v(outp)-v(outn)
    let ocm = (v(outp)+v(outn))/2
    wrdata dc_{$rate}_{$&tag}.dat vid vod ocm
    let low = vecmin(vod)
    let high = vecmax(vod)
    echo "rate $rate, input common mode $&in_cm V: Vod $&low to $&high V"
    let case_number = case_number + 1
  end
end
.endc
.end
