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

* idle event device, so that each sweep point starts from the one before
aidle [0] [idle] adcidle
.model adcidle adc_bridge

.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn cmc
compose in_cm_mv values 810 900 990
foreach level 1 0
  if $level = 1
    set rate = "5m"
  else
    set rate = "1m25"
  end
  alter erate gain=$level
  let case_number = 0
  while case_number < length(in_cm_mv)
    let in_cm = in_cm_mv[case_number]/1000
    let tag = in_cm_mv[case_number]
    alter vic dc=$&in_cm
    alter ecmgain gain=1000
    alter vcref dc=0.9
    alter vstep dc=0
    op
    let held_cmc = v(cmc)
    echo "rate $rate, input common mode $&in_cm V: CMC $&held_cmc V at mid-scale"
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
