* ota_dc: open-loop DC sweeps of the core, both rates

.include $ROOT/benches/core_fixture.spice

* core with the positive-feedback joins closed
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core

* CMC servo on the output common mode, bounded to the supply range
ecmsense cmerr 0 value={(v(outp)+v(outn))/2-0.9}
ecmgain cmctl 0 cmerr 0 1000
bcmc cme cref v=0.9*tanh(v(cmctl)/0.9)
vcref cref 0 dc 0.9
lcmc cme cmc 1G

* input at 0.9 V common mode, offset servo on Vod plus the sweep
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5
voffset oref 0 dc 0
eoffgain offctl 0 outp outn -1000
boffset osx oref v=0.05*tanh(v(offctl)/0.05)
loffset osx os 1G

* sweep source on top of the held offset
* The step node runs in volts and a B source maps it to 0.2 uV input steps within about 20 uV of
* the offset, widening to 1 uV steps out to 4.76 mV. A linear E source scales the map down by 1000,
* so Newton's tolerance on the map node leaves under 1 pV on the input.
vstep step 0 dc 0
bmap map 0 v=v(step)-0.24*tanh(v(step)/0.3)
estep vd os map 0 1m

* idle event device on ground
* Keep this converter in the deck: it makes each dc sweep point start from the one before. In
* the compatibility mode that signoff sets, a deck without an event-driven device solves every
* point from a cold start, at hundreds of Newton iterations a point and blind to the sweep direction.
aidle [0] [idle] adcidle
.model adcidle adc_bridge

* copy of M12 in genfold_ota, set to M12's node voltages after each operating point
* It gives Vdsat and Id without a device probe, which a drawn core would not have. Keep its size equal to M12's.
vrd rd 0 dc 0.8
vrg rg 0 dc 1
vrs rs 0 dc 0.25
xm12r rd rg rs 0 sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* Tighten the relative tolerance tenfold: each sweep's first points start from a cold operating
* point, and at the default they differ from the other direction by up to 0.1 mV of Vod.
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn cmc os pfn vbpf vdd xc.xota.n1 xc.xota.n3

* sweep span each side of the crossing, in steps of the map
* Steps of 0.2 uV put at least 7 points inside 10 mV of Vod at 82 dB, 5 needed for the gain fit,
* and 4.76 mV of input drives both outputs to their limits at every corner.
let span = 5
let step = 1m

foreach level 1 0
  if $level = 1
    set rate = "5m"
    set tag = ""
  else
    set rate = "1m25"
    set tag = "_1m25"
  end
  alter erate gain=$level

  * find the operating point at mid-scale with both servos
  alter ecmgain gain=1000
  alter vcref dc=0.9
  alter eoffgain gain=-1000
  alter voffset dc=0
  op
  let vod_mv = (v(outp)-v(outn))*1e3
  let ocm_mv = ((v(outp)+v(outn))/2-0.9)*1e3
  let offset_mv = -v(os)*1e3
  let vds_mv = (v(pfn)-v(xc.xota.n1))*1e3
  let vsd5_mv = (v(vdd)-v(xc.xota.n3))*1e3
  let held_os = v(os)
  let held_cmc = v(cmc)
  let held_drain = v(pfn)
  let held_gate = v(vbpf)
  let held_source = v(xc.xota.n1)
  echo "rate $rate operating point: Vod $&vod_mv mV, common mode error $&ocm_mv mV, input offset $&offset_mv mV, CMC $&held_cmc V"
  set vds = "$&vds_mv"
  set vsd5 = "$&vsd5_mv"

  * hold CMC, the offset and the M12 replica for the sweeps
  alter ecmgain gain=0
  alter vcref dc=$&held_cmc
  alter eoffgain gain=0
  alter voffset dc=$&held_os
  alter vrd dc=$&held_drain
  alter vrg dc=$&held_gate
  alter vrs dc=$&held_source

  * sweep up, then down
  dc vstep -$&span $&span $&step
  let vid = v(inp)-v(inn)
  wrdata dc_{$rate}_up.dat vid outp outn
  let vdsat_mv = @m.xm12r.msky130_fd_pr__nfet_01v8[vdsat]*1e3
  let id_na = @m.xm12r.msky130_fd_pr__nfet_01v8[id]*1e9
  set vdsat = "$&vdsat_mv"
  set id = "$&id_na"
  let input_low = vecmin(vid)*1e3
  let input_high = vecmax(vid)*1e3
  let outp_low = vecmin(v(outp))
  let outp_high = vecmax(v(outp))
  let outn_low = vecmin(v(outn))
  let outn_high = vecmax(v(outn))
  echo "rate $rate up: input $&input_low to $&input_high mV, OUTP $&outp_low to $&outp_high V, OUTN $&outn_low to $&outn_high V"

  dc vstep $&span -$&span -$&step
  let vid = v(inp)-v(inn)
  wrdata dc_{$rate}_down.dat vid outp outn
  let outp_low = vecmin(v(outp))
  let outp_high = vecmax(v(outp))
  let outn_low = vecmin(v(outn))
  let outn_high = vecmax(v(outn))
  echo "rate $rate down: OUTP $&outp_low to $&outp_high V, OUTN $&outn_low to $&outn_high V"

  * M12 and M5 at mid-scale
  echo "m12_vds{$tag}_mv = $vds"
  echo "m12_vdsat{$tag}_mv = $vdsat"
  echo "m12_id{$tag}_na = $id"
  echo "vsd5{$tag}_mv = $vsd5"
end
.endc
.end
