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
* growing with the distance from it beyond 10 uV, out to 4.76 mV. Each step then moves Vod by
* under 10 mV wherever the gain is high, and the flat tails, where the outputs near their limits,
* take few points. A linear E source scales the map down by 1000, so Newton's tolerance on the
* map node leaves under 1 pV on the input.
vstep step 0 dc 0
bmap map 0 v=0.01*sinh(v(step)/0.05)
estep vd os map 0 1m

* idle event device on ground
* Keep this converter in the deck: it makes each dc sweep point start from the one before. In
* the compatibility mode that signoff sets, a deck without an event-driven device solves every
* point from a cold start, at hundreds of Newton iterations a point and blind to the sweep direction.
aidle [0] [idle] adcidle
.model adcidle adc_bridge

* outputs started at their common mode and start_vod apart, as the fixture starts the bias
vstart_vod start_vod 0 dc 0
bstart_outp 0 outp i=v(start)*1e3*(v(ocmt)+v(start_vod)/2-v(outp))
bstart_outn 0 outn i=v(start)*1e3*(v(ocmt)-v(start_vod)/2-v(outn))

* copy of the sense devices for Vdsat and Id without a device probe, which a drawn core does not have
* W and L follow the lines of M12 and M13 in xschem/src/genfold_ota.tcl; change them together.
.subckt sense_copy d g s
xm d g s 0 sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* copy of the PMOS source M5 for its Vdsat at mid-scale
* W, L and nf follow the line of M5 in xschem/src/genfold_ota.tcl; change them together.
.subckt source_copy d g s
xm d g s s sky130_fd_pr__pfet_01v8 L=3 W=900 nf=96 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* copy of the PMOS cascodes M3 and M4, bulk on VDD
* W, L and nf follow the line of M3 in xschem/src/genfold_ota.tcl; change them together.
.subckt cascode_p_copy d g s b
xm d g s b sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* copy of the NMOS cascodes M7 and M8
* W, L and nf follow the line of M7 in xschem/src/genfold_ota.tcl; change them together.
.subckt cascode_n_copy d g s
xm d g s 0 sky130_fd_pr__nfet_01v8 L=1.5 W=54 nf=18 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* copies set to the node voltages of M5 and M12 at mid-scale
vm5_d m5_d 0 dc 1.4
vm5_g m5_g 0 dc 1
vm5_s m5_s 0 dc 1.8
xm5 m5_d m5_g m5_s source_copy
vmid_d mid_d 0 dc 0.8
vmid_g mid_g 0 dc 1
vmid_s mid_s 0 dc 0.25
xmid mid_d mid_g mid_s sense_copy

* copies set to the node voltages of M12, M13, M3, M4, M7 and M8 at one swing end
v12_d d12 0 dc 0.8
v12_g g12 0 dc 1
v12_s s12 0 dc 0.25
x12 d12 g12 s12 sense_copy
v13_d d13 0 dc 0.8
v13_g g13 0 dc 1
v13_s s13 0 dc 0.25
x13 d13 g13 s13 sense_copy
v3_d d3 0 dc 0.9
v3_g g3 0 dc 0.9
v3_s s3 0 dc 1.4
v3_b b3 0 dc 1.8
x3 d3 g3 s3 b3 cascode_p_copy
v4_d d4 0 dc 0.9
v4_g g4 0 dc 0.9
v4_s s4 0 dc 1.4
v4_b b4 0 dc 1.8
x4 d4 g4 s4 b4 cascode_p_copy
v7_d d7 0 dc 0.9
v7_g g7 0 dc 0.9
v7_s s7 0 dc 0.25
x7 d7 g7 s7 cascode_n_copy
v8_d d8 0 dc 0.9
v8_g g8 0 dc 0.9
v8_s s8 0 dc 0.25
x8 d8 g8 s8 cascode_n_copy

* Tighten the relative tolerance tenfold: each sweep's first points start from a cold operating
* point, and at the default they differ from the other direction by up to 0.1 mV of Vod.
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn cmc os ocmt pfn pfp vbn vbnc vbp vbpf vcmb vdd xc.xota.n1 xc.xota.n2 xc.xota.n3 xc.xota.n4

* sweep span each side of the crossing, in steps of the map
* Steps of 0.2 uV put at least 7 points inside 10 mV of Vod at 82 dB, 5 needed for the gain fit,
* and 4.76 mV of input drives both outputs to their limits at every corner.
let sweep_span = 0.343
let sweep_step = 1m

* Start each sweep three steps beyond the span. The first steps after the cold start miss the
* other direction by up to 0.04 mV of Vod, the solver's and not the circuit's, and the
* hysteresis is read only where both sweeps run.
let sweep_start = sweep_span+3*sweep_step

* common-mode cases in mV: the centre, then the corners of the hold stage's range
* The CMFB leaves the output common mode within 30 mV of 0.9 V, and the input common mode of the
* amplifier spans 0.81 to 0.99 V over the input range. Gain, L and the sweep move smoothly and in
* one direction with either over so small a range, so their extremes fall on the corners. The
* centre comes first, because the offset and M12's mid-scale operating point are read there.
compose out_cm_mv values 900 870 870 930 930
compose in_cm_mv values 900 810 990 810 990

* swing ends: Vod +0.8 V and -0.8 V, each with the output common mode 30 mV low and high
* The low output then sits 30 mV nearer its NMOS cascode's triode edge, where the sense current
* grows, and the high one 30 mV nearer its PMOS cascode's.
compose end_vod values 0.8 (-0.8) 0.8 (-0.8)
compose end_cm_mv values 870 870 930 930

* counters and results carried across analyses, made before the first so that every plot sees them
let case_number = 0
let k = 0
let miss_mv = vector(4)*0
let room12 = vector(4)*0
let room13 = vector(4)*0
let room3 = vector(4)*0
let room4 = vector(4)*0
let room7 = vector(4)*0
let room8 = vector(4)*0
let held_offset = vector(2)*0

foreach level 1 0
  if $level = 1
    set rate = "5m"
    set tag = ""
  else
    set rate = "1m25"
    set tag = "_1m25"
  end
  alter erate gain=$level

  * start every later operating point at this rate's bias levels
  alter vocm dc=0.9
  alter vic dc=0.9
  alter vvod dc=0
  alter vstart_vod dc=0
  alter eoffgain gain=-1000
  alter voffset dc=0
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

  * find the sense devices and cascodes at both swing ends
  let k = 0
  while k < length(end_vod)
    let target = end_vod[k]
    let end_cm = end_cm_mv[k]/1000
    alter vocm dc = end_cm
    alter vvod dc = target
    alter vstart_vod dc = target
    op
    let vod_mv = (v(outp)-v(outn))*1e3
    let ocm_mv = (v(outp)+v(outn))/2*1e3
    let miss_mv[k] = abs(vod_mv-end_vod[k]*1e3)
    echo "rate $rate, Vod $&vod_mv mV, output common mode $&ocm_mv mV"

    * set the copies to the held node voltages, then solve them
    let held_12d = v(pfn)
    let held_12s = v(xc.xota.n1)
    let held_13d = v(pfp)
    let held_13s = v(xc.xota.n2)
    let held_gate = v(vbpf)
    let held_outp = v(outp)
    let held_outn = v(outn)
    let held_n3 = v(xc.xota.n3)
    let held_n4 = v(xc.xota.n4)
    let held_vdd = v(vdd)
    let held_vbnc = v(vbnc)
    alter v12_d dc = held_12d
    alter v12_g dc = held_gate
    alter v12_s dc = held_12s
    alter v13_d dc = held_13d
    alter v13_g dc = held_gate
    alter v13_s dc = held_13s
    alter v3_d dc = held_outn
    alter v3_g dc = held_13d
    alter v3_s dc = held_n3
    alter v3_b dc = held_vdd
    alter v4_d dc = held_outp
    alter v4_g dc = held_12d
    alter v4_s dc = held_n4
    alter v4_b dc = held_vdd
    alter v7_d dc = held_outn
    alter v7_g dc = held_vbnc
    alter v7_s dc = held_12s
    alter v8_d dc = held_outp
    alter v8_g dc = held_vbnc
    alter v8_s dc = held_13s
    let room12[k] = (held_12d-held_12s)*1e3
    let room13[k] = (held_13d-held_13s)*1e3
    let room3[k] = (held_n3-held_outn)*1e3
    let room4[k] = (held_n4-held_outp)*1e3
    let room7[k] = (held_outn-held_12s)*1e3
    let room8[k] = (held_outp-held_13s)*1e3
    op

    * Vds less Vdsat of each, unclipped, so that a device in triode reads negative
    let room12[k] = room12[k]-@m.x12.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
    let room13[k] = room13[k]-@m.x13.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
    let room3[k] = room3[k]-abs(@m.x3.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
    let room4[k] = room4[k]-abs(@m.x4.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
    let room7[k] = room7[k]-@m.x7.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
    let room8[k] = room8[k]-@m.x8.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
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
    alter eoffgain gain=-1000
    alter voffset dc=0
    alter vocm dc = out_cm
    alter vic dc = in_cm
    alter vstart_vod dc=0
    op
    let vod_mv = (v(outp)-v(outn))*1e3
    let ocm_mv = ((v(outp)+v(outn))/2-v(ocmt))*1e3
    let offset_mv = -v(os)*1e3
    let held_offset[0] = v(os)
    let cmc_v = v(cmc)
    echo "rate $rate, case $case operating point: Vod $&vod_mv mV, common mode error $&ocm_mv mV, input offset $&offset_mv mV, CMC $&cmc_v V"

    * M12 and M5 at mid-scale in the centre case, from the copies set to their node voltages
    if case_number = 0
      let vds_mv = (v(pfn)-v(xc.xota.n1))*1e3
      let vsd5_mv = (v(vdd)-v(xc.xota.n3))*1e3
      let held_drain = v(pfn)
      let held_gate = v(vbpf)
      let held_source = v(xc.xota.n1)
      set vds = "$&vds_mv"
      set vsd5 = "$&vsd5_mv"
      alter vmid_d dc = held_drain
      alter vmid_g dc = held_gate
      alter vmid_s dc = held_source
      let held_fold = v(xc.xota.n3)
      let held_vbp = v(vbp)
      let held_vdd = v(vdd)
      alter vm5_d dc = held_fold
      alter vm5_g dc = held_vbp
      alter vm5_s dc = held_vdd
      op
      let vdsat_mv = @m.xmid.xm.msky130_fd_pr__nfet_01v8[vdsat]*1e3
      let id_na = @m.xmid.xm.msky130_fd_pr__nfet_01v8[id]*1e9
      set vdsat = "$&vdsat_mv"
      set id = "$&id_na"
      let vdsat5_mv = abs(@m.xm5.xm.msky130_fd_pr__pfet_01v8[vdsat])*1e3
      let room5_mv = $vsd5 - vdsat5_mv
      set room5 = "$&room5_mv"
    end

    * hold the offset for the sweeps, the CMC servo acting as the hold stage's CMFB does
    alter eoffgain gain=0
    alter voffset dc = held_offset[0]

    * sweep up, then down, each started near its first point: Vod near the limit
    alter vstart_vod dc=-1.2
    dc vstep -$&sweep_start $&sweep_span $&sweep_step
    let vid = v(inp)-v(inn)
    wrdata dc_{$rate}_{$case}_up.dat vid outp outn
    let input_low = vecmin(vid)*1e3
    let input_high = vecmax(vid)*1e3
    let outp_low = vecmin(v(outp))
    let outp_high = vecmax(v(outp))
    let outn_low = vecmin(v(outn))
    let outn_high = vecmax(v(outn))
    let ocm_low = vecmin(v(outp)+v(outn))/2
    let ocm_high = vecmax(v(outp)+v(outn))/2
    echo "rate $rate, case $case up: input $&input_low to $&input_high mV, OUTP $&outp_low to $&outp_high V, OUTN $&outn_low to $&outn_high V, output common mode $&ocm_low to $&ocm_high V"

    alter vstart_vod dc=1.2
    dc vstep $&sweep_start -$&sweep_span -$&sweep_step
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

  * room of each device at both swing ends, given only where Vod reached its target
  let k = 0
  while k < length(end_vod)
    if end_vod[k] > 0
      set end = top
    else
      set end = bot
    end
    let end_tag = end_cm_mv[k]
    set point = {$end}_o{$&end_tag}
    let this_miss = miss_mv[k]
    let this_12 = room12[k]
    let this_13 = room13[k]
    let this_3 = room3[k]
    let this_4 = room4[k]
    let this_7 = room7[k]
    let this_8 = room8[k]
    if this_miss < 1
      if end_tag = 870
        echo "m12_headroom_{$end}_{$rate}_mv = $&this_12"
        echo "m13_headroom_{$end}_{$rate}_mv = $&this_13"
      end
      echo "m3_headroom_{$point}_{$rate}_mv = $&this_3"
      echo "m4_headroom_{$point}_{$rate}_mv = $&this_4"
      echo "m7_headroom_{$point}_{$rate}_mv = $&this_7"
      echo "m8_headroom_{$point}_{$rate}_mv = $&this_8"
    else
      echo "the headroom figures at $point, rate $rate, are not given, Vod misses its target by $&this_miss mV"
    end
    let k = k + 1
  end
end
.endc
.end
