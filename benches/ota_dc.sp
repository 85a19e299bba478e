* ota_dc: open-loop DC sweeps of the core, both rates, over the hold stage's common modes

.include $ROOT/benches/core_fixture.spice

* core with the positive-feedback joins closed
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core

* CMC servo on the output common mode, bounded to the supply range
vocm ocmt 0 dc 0.9
ecmsense cmerr 0 value={(v(outp)+v(outn))/2-v(ocmt)}
ecmgain cmctl 0 cmerr 0 1000
bcmc cme cref v=0.9*tanh(v(cmctl)/0.9)
vcref cref 0 dc 0.9
lcmc cme cmc 1G

* input common mode, offset servo on Vod plus the sweep
* The servo drives Vod to the voltage of vvod, which sits between OUTN and the servo's reference.
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5
vvod odt outn dc 0
voffset oref 0 dc 0
eoffgain offctl 0 outp odt -1000
boffset osx oref v=0.05*tanh(v(offctl)/0.05)
loffset osx os 1G

* sweep source on top of the held offset
* The step node runs in volts and a B source maps it to input steps of 0.2 uV at the crossing,
* growing with the distance from it beyond 60 uV, out to 4.76 mV. Each step then moves Vod by a few
* mV at most where the gain is high, and the tails, where the outputs sit at their limits, take few
* points. A linear E source scales the map down by 1000, so Newton's tolerance on the map node
* leaves under 1 pV on the input.
vstep step 0 dc 0
bmap map 0 v=0.06*sinh(v(step)/0.3)
estep vd os map 0 1m

* idle event device on ground
* Keep this converter in the deck: it makes each dc sweep point start from the one before. In
* the compatibility mode that signoff sets, a deck without an event-driven device solves every
* point from a cold start, at hundreds of Newton iterations a point and blind to the sweep direction.
aidle [0] [idle] adcidle
.model adcidle adc_bridge

* copy of the sense devices for Vdsat and Id without a device probe, which a drawn core does not have
* W and L follow the lines of M12 and M13 in xschem/src/genfold_ota.tcl; change them together.
.subckt sense_copy d g s
xm d g s 0 sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* copy of the PMOS source M5 for its Vdsat at mid-scale
* W, L and nf follow the line of M5 in xschem/src/genfold_ota.tcl; change them together.
.subckt source_copy d g s
xm d g s s sky130_fd_pr__pfet_01v8 L=1.5 W=450 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
vm5_d m5_d 0 dc 1.4
vm5_g m5_g 0 dc 1
vm5_s m5_s 0 dc 1.8
xm5 m5_d m5_g m5_s source_copy

* copies set to the node voltages of M12 at mid-scale, and of M12 and M13 at Vod = +0.8 V and -0.8 V
vmid_d mid_d 0 dc 0.8
vmid_g mid_g 0 dc 1
vmid_s mid_s 0 dc 0.25
xmid mid_d mid_g mid_s sense_copy
v12top_d d12top 0 dc 0.8
v12top_g g12top 0 dc 1
v12top_s s12top 0 dc 0.25
x12top d12top g12top s12top sense_copy
v12bot_d d12bot 0 dc 0.8
v12bot_g g12bot 0 dc 1
v12bot_s s12bot 0 dc 0.25
x12bot d12bot g12bot s12bot sense_copy
v13top_d d13top 0 dc 0.8
v13top_g g13top 0 dc 1
v13top_s s13top 0 dc 0.25
x13top d13top g13top s13top sense_copy
v13bot_d d13bot 0 dc 0.8
v13bot_g g13bot 0 dc 1
v13bot_s s13bot 0 dc 0.25
x13bot d13bot g13bot s13bot sense_copy

* Tighten the relative tolerance tenfold: each sweep's first points start from a cold operating
* point, and at the default they differ from the other direction by up to 0.1 mV of Vod.
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn cmc os ocmt pfn pfp vbpf vbp vdd xc.xota.n1 xc.xota.n2 xc.xota.n3

* sweep span each side of the crossing, in steps of the map
* Steps of 0.2 uV put at least 7 points inside 10 mV of Vod at 82 dB, 5 needed for the gain fit,
* and 4.76 mV of input drives both outputs to their limits at every corner.
let span = 1.52
let step = 1m

* common-mode cases in mV: the centre, then the corners of the hold stage's range
* The CMFB leaves the output common mode within 30 mV of 0.9 V, and the input common mode of the
* amplifier spans 0.81 to 0.99 V over the input range. Gain, L and the sweep move smoothly and in
* one direction with either over so small a range, so their extremes fall on the corners. The
* centre comes first, because the offset and M12's mid-scale operating point are read there.
compose out_cm_mv values 900 870 870 930 930
compose in_cm_mv values 900 810 990 810 990

* counters and results carried across analyses, made before the first so that every plot sees them
let case_number = 0
let k = 0
let miss_mv = vector(2)*0
let vds12_mv = vector(2)*0
let vds13_mv = vector(2)*0
let room12 = vector(2)*0
let room13 = vector(2)*0

foreach level 1 0
  if $level = 1
    set rate = "5m"
    set tag = ""
  else
    set rate = "1m25"
    set tag = "_1m25"
  end
  alter erate gain=$level

  * find M12 and M13 at both swing ends, output common mode 30 mV low
  * The low output then sits 30 mV nearer its cascode's triode edge, where the sense current grows.
  alter ecmgain gain=1000
  alter vcref dc=0.9
  alter eoffgain gain=-1000
  alter voffset dc=0
  alter vocm dc=0.87
  alter vic dc=0.9
  let k = 0
  foreach target 0.8 -0.8
    if k = 0
      set end = top
    else
      set end = bot
    end
    alter vvod dc=$target
    op
    let vod_mv = (v(outp)-v(outn))*1e3
    let ocm_mv = (v(outp)+v(outn))/2*1e3
    let miss_mv[k] = abs(vod_mv-($target)*1e3)
    echo "rate $rate, $end end: Vod $&vod_mv mV, output common mode $&ocm_mv mV"
    let held_12d = v(pfn)
    let held_12s = v(xc.xota.n1)
    let held_13d = v(pfp)
    let held_13s = v(xc.xota.n2)
    let held_gate = v(vbpf)
    let vds12_mv[k] = (held_12d-held_12s)*1e3
    let vds13_mv[k] = (held_13d-held_13s)*1e3
    alter v12{$end}_d dc=$&held_12d
    alter v12{$end}_g dc=$&held_gate
    alter v12{$end}_s dc=$&held_12s
    alter v13{$end}_d dc=$&held_13d
    alter v13{$end}_g dc=$&held_gate
    alter v13{$end}_s dc=$&held_13s
    let k = k + 1
  end
  alter vvod dc=0

  let case_number = 0
  while case_number < length(out_cm_mv)
    let out_cm = out_cm_mv[case_number]/1000
    let in_cm = in_cm_mv[case_number]/1000
    let out_tag = out_cm_mv[case_number]
    let in_tag = in_cm_mv[case_number]
    set case = o{$&out_tag}_i{$&in_tag}

    * find the operating point at mid-scale with both servos
    alter ecmgain gain=1000
    alter vcref dc=0.9
    alter eoffgain gain=-1000
    alter voffset dc=0
    alter vocm dc=$&out_cm
    alter vic dc=$&in_cm
    op
    let vod_mv = (v(outp)-v(outn))*1e3
    let ocm_mv = ((v(outp)+v(outn))/2-v(ocmt))*1e3
    let offset_mv = -v(os)*1e3
    let held_os = v(os)
    let held_cmc = v(cmc)
    echo "rate $rate, case $case operating point: Vod $&vod_mv mV, common mode error $&ocm_mv mV, input offset $&offset_mv mV, CMC $&held_cmc V"

    * M12 and M5 at mid-scale in the centre case
    if case_number = 0
      let vds_mv = (v(pfn)-v(xc.xota.n1))*1e3
      let vsd5_mv = (v(vdd)-v(xc.xota.n3))*1e3
      let held_drain = v(pfn)
      let held_gate = v(vbpf)
      let held_source = v(xc.xota.n1)
      set vds = "$&vds_mv"
      set vsd5 = "$&vsd5_mv"
      alter vmid_d dc=$&held_drain
      alter vmid_g dc=$&held_gate
      alter vmid_s dc=$&held_source
      let held_fold = v(xc.xota.n3)
      let held_vbp = v(vbp)
      let held_vdd = v(vdd)
      alter vm5_d dc=$&held_fold
      alter vm5_g dc=$&held_vbp
      alter vm5_s dc=$&held_vdd
    end

    * hold CMC and the offset for the sweeps
    alter ecmgain gain=0
    alter vcref dc=$&held_cmc
    alter eoffgain gain=0
    alter voffset dc=$&held_os

    * sweep up, then down
    dc vstep -$&span $&span $&step
    let vid = v(inp)-v(inn)
    wrdata dc_{$rate}_{$case}_up.dat vid outp outn
    let input_low = vecmin(vid)*1e3
    let input_high = vecmax(vid)*1e3
    let outp_low = vecmin(v(outp))
    let outp_high = vecmax(v(outp))
    let outn_low = vecmin(v(outn))
    let outn_high = vecmax(v(outn))
    echo "rate $rate, case $case up: input $&input_low to $&input_high mV, OUTP $&outp_low to $&outp_high V, OUTN $&outn_low to $&outn_high V"

    * read the copies, which hold their set voltages at every sweep point
    if case_number = 0
      let vdsat_mv = @m.xmid.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
      let id_na = @m.xmid.xm.msky130_fd_pr__nfet_01v8[id]*1e9
      set vdsat = "$&vdsat_mv"
      set id = "$&id_na"
      let vdsat5_mv = abs(@m.xm5.xm.msky130_fd_pr__pfet_01v8[vdsat])*1e3
      let room5_mv = $vsd5 - vdsat5_mv
      set room5 = "$&room5_mv"
      let room12[0] = vds12_mv[0]-@m.x12top.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
      let room12[1] = vds12_mv[1]-@m.x12bot.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
      let room13[0] = vds13_mv[0]-@m.x13top.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
      let room13[1] = vds13_mv[1]-@m.x13bot.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
    end

    dc vstep $&span -$&span -$&step
    let vid = v(inp)-v(inn)
    wrdata dc_{$rate}_{$case}_down.dat vid outp outn
    let outp_low = vecmin(v(outp))
    let outp_high = vecmax(v(outp))
    let outn_low = vecmin(v(outn))
    let outn_high = vecmax(v(outn))
    echo "rate $rate, case $case down: OUTP $&outp_low to $&outp_high V, OUTN $&outn_low to $&outn_high V"

    let case_number = case_number + 1
  end

  * M12 and M5 at mid-scale, sense current
  echo "m12_vds{$tag}_mv = $vds"
  echo "m12_vdsat{$tag}_mv = $vdsat"
  echo "m12_id_{$rate}_na = $id"
  echo "vsd5{$tag}_mv = $vsd5"
  echo "m5_headroom_{$rate}_mv = $room5"

  * Vds - Vdsat of M12 and M13 at both swing ends
  let k = 0
  foreach end top bot
    let this_miss = miss_mv[k]
    let this_12 = room12[k]
    let this_13 = room13[k]
    if this_miss < 1
      echo "m12_headroom_{$end}_{$rate}_mv = $&this_12"
      echo "m13_headroom_{$end}_{$rate}_mv = $&this_13"
    else
      echo "m12_headroom_{$end}_{$rate}_mv and m13_headroom_{$end}_{$rate}_mv are not given, Vod misses its target by $&this_miss mV"
    end
    let k = k + 1
  end
end
.endc
.end
