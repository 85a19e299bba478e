* curve_pf: positive-feedback loop gain against Vod, the method of ota_pf over the swing

.include $ROOT/benches/core_fixture.spice

* core with both joins routed through the bench
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf pfp pfn cgp cgn vcm vcmb ph1 ph1b ph2 ph2b genfold_core

* joins closed at DC, differential injection on the cascode gates
ljoinp pfp cgn 1G
ljoinn pfn cgp 1G
cinjp cgn injp 1
cinjn cgp injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

* sense outputs and outputs loaded as in ota_pf's loop-gain runs
iinjp 0 pfp dc 0 ac 0
iinjn 0 pfn dc 0 ac 0
cacp outp 0 1e-18
cacn outn 0 1e-18

* CMC servo bounded to the supply range, at DC only, as in ota_pf
vocm ocmt 0 dc 0.9
esense ocm 0 value={(v(outp)+v(outn))/2-v(ocmt)}
ecmc cme 0 value={0.9+0.9*tanh(1000*v(ocm)/0.9)}
lcmc cme cmc 1e15

* input servo placing Vod at the target, AC ground on the input
vtarget target 0 dc 0
eservo sx 0 value={0.05*tanh(1000*(v(target)-v(outp)+v(outn)))}
lservo sx vd 1G
cservo vd vin 1
vin vin 0 dc 0 ac 0
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5

* outputs started at the servos' targets, as in ota_pf
bstart_outp 0 outp i=v(start)*1e3*(v(ocmt)+v(target)/2-v(outp))
bstart_outn 0 outn i=v(start)*1e3*(v(ocmt)-v(target)/2-v(outn))

* fold nodes started near their level, 0.3 V under the supply
* From 0 V, Newton does not reach the fold nodes of the wide M5 and M6 at the swing ends and falls
* back to gmin stepping, several seconds an operating point. The pulls sit in the decks that signoff
* runs itself, which map the schematic's node names onto the drawn core's.
bstart_n3 0 xc.xota.n3 i=v(start)*1e3*(v(vdd)-0.3-v(xc.xota.n3))
bstart_n4 0 xc.xota.n4 i=v(start)*1e3*(v(vdd)-0.3-v(xc.xota.n4))

* KLU for the AC readings, as in ota_pf (benches/ota_pf.sp says why)
.option klu

.control
save outp outn pfp pfn cgp cgn vbn vbnc vbp vbpf vcmb
set wr_singlescale
set wr_vecnames

* results of each rate, made before the first analysis so that every plot sees them
let count = 17
let point = 0
let vod = vector(count)*0
let loop_low = vector(count)*0
let loop_high = vector(count)*0

foreach level 1 0
  if $level = 1
    set rate = "5m"
  else
    set rate = "1m25"
  end
  alter erate gain=$level

  * start every later operating point at this rate's bias levels, as ota_pf does
  alter vtarget dc=0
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

  * return ratio at 1 Hz and 10 Hz, centre common modes, Vod from -0.8 V to 0.8 V
  let point = 0
  foreach target -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
    alter vtarget dc=$target
    op
    let vod[point] = v(outp)-v(outn)
    ac dec 1 1 10
    let ratio = real((v(pfp)-v(pfn))/(v(cgn)-v(cgp)))
    let loop_low[point] = ratio[0]
    let loop_high[point] = ratio[1]
    let point = point + 1
  end
  echo "rate $rate: $&point points"

  * write one file a rate, Vod as its scale
  setplot const
  setscale vod
  wrdata curve_pf_{$rate}.dat loop_low loop_high
end
.endc
.end
