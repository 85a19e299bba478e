* ota_pf: positive-feedback loop gain, broken in place at the joins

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

* CMC servo bounded to the supply range, AC ground on CMC
esense ocm 0 value={(v(outp)+v(outn))/2-0.9}
ecmc cme 0 value={0.9+0.9*tanh(1000*v(ocm)/0.9)}
lcmc cme cmc 1G
ccmc cmc 0 1

* input servo placing Vod at the target, AC ground or AC drive on the input
vtarget target 0 dc 0
eservo sx 0 value={0.05*tanh(1000*(v(target)-v(outp)+v(outn)))}
lservo sx vd 1G
cservo vd vin 1
vin vin 0 dc 0 ac 0
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5

.control
save outp outn pfp pfn cgp cgn

foreach level 1 0
  if $level = 1
    set rate = "5m"
  else
    set rate = "1m25"
  end
  alter erate gain=$level

  * return ratio at 1 Hz and 10 Hz at mid-scale and both ends of the swing
  foreach target 0 0.8 -0.8
    set point = "mid"
    if $target > 0.1
      set point = "top"
    end
    if $target < -0.1
      set point = "bot"
    end
    alter vtarget dc=$target
    op
    let vod = v(outp)-v(outn)
    set vod = "$&vod"
    ac dec 1 1 10
    let ratio = real((v(pfp)-v(pfn))/(v(cgn)-v(cgp)))
    let low = ratio[0]
    let high = ratio[1]
    let spread_pct = 100*abs(low/high-1)
    echo "rate $rate, $point: Vod $vod V, loop gain $&low at 1 Hz, $&high at 10 Hz"
    if spread_pct < 1
      echo "loop_{$point}_{$rate} = $&high"
    else
      echo "loop_{$point}_{$rate} differs by $&spread_pct % between 1 Hz and 10 Hz, so it is not given"
    end
  end

  * gain with the loop broken, input driven at mid-scale
  alter vtarget dc=0
  alter vinjp ac=0
  alter vinjn ac=0
  alter vin ac=1
  ac dec 1 1 10
  let gain = db(v(outp)-v(outn))
  let low = gain[0]
  let high = gain[1]
  echo "rate $rate, base gain $&low dB at 1 Hz, $&high dB at 10 Hz"
  echo "base_{$rate}_db = $&high"
  alter vinjp ac=0.5
  alter vinjn ac=-0.5
  alter vin ac=0
end
.endc
.end
