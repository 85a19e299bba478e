* ota_pf: positive-feedback loop gain and pf node time constant, loop broken in place at the joins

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

* differential current injection on the sense outputs, off but for their admittance
iinjp 0 pfp dc 0 ac 0
iinjn 0 pfn dc 0 ac 0

* outputs grounded at AC while the cascode gates' capacitance is measured, open otherwise
* In hold the feedback holds the outputs within its bandwidth, so M3's gate sees no Miller gain
* there. Left open, the bench's open-loop gain would multiply M3's gate-drain capacitance.
cacp outp 0 1e-18
cacn outn 0 1e-18

* CMC servo bounded to the supply range, acting at DC only
* In hold CMC touches only the CMFB's capacitors, M9b's and M10b's gates and wiring, so at AC the
* CMFB alone drives it. The servo's inductor is open there: at 1 Hz it conducts 0.16 fS against
* about 4 pS through the CMFB's capacitors.
vocm ocmt 0 dc 0.9
esense ocm 0 value={(v(outp)+v(outn))/2-v(ocmt)}
ecmc cme 0 value={0.9+0.9*tanh(1000*v(ocm)/0.9)}
lcmc cme cmc 1e15

* input servo placing Vod at the target, AC ground or AC drive on the input
vtarget target 0 dc 0
eservo sx 0 value={0.05*tanh(1000*(v(target)-v(outp)+v(outn)))}
lservo sx vd 1G
cservo vd vin 1
vin vin 0 dc 0 ac 0
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5

* outputs started at the servos' targets, as the fixture starts the bias
bstart_outp 0 outp i=v(start)*1e3*(v(ocmt)+v(target)/2-v(outp))
bstart_outn 0 outn i=v(start)*1e3*(v(ocmt)-v(target)/2-v(outn))

* fold nodes started near their level, 0.3 V under the supply
* From 0 V, Newton does not reach the fold nodes of the wide M5 and M6 at the swing ends and falls
* back to gmin stepping, several seconds an operating point. The pulls sit in the decks that signoff
* runs itself, which map the schematic's node names onto the drawn core's.
bstart_n3 0 xc.xota.n3 i=v(start)*1e3*(v(vdd)-0.3-v(xc.xota.n3))
bstart_n4 0 xc.xota.n4 i=v(start)*1e3*(v(vdd)-0.3-v(xc.xota.n4))

* KLU in place of Sparse 1.3 for this deck's AC readings. With the 1 F and 1 GH elements of the
* readings, Sparse left 1.3 to 2.8 % of spread between 10 kHz and 100 kHz in four tau readings of a
* patched copy (R14 at 190 um, tt), where KLU left every reading inside the 1 % below. The other
* decks keep Sparse, under which every operating point of ota_dc converges at every corner.
.option klu

.control
save outp outn pfp pfn cgp cgn vbn vbnc vbp vbpf vcmb vinjp#branch vinjn#branch

* common-mode cases in mV, as in ota_dc: the centre, then the corners of the hold stage's range
compose out_cm_mv values 900 870 870 930 930
compose in_cm_mv values 900 810 990 810 990
let case_number = 0

foreach level 1 0
  if $level = 1
    set rate = "5m"
  else
    set rate = "1m25"
  end
  alter erate gain=$level

  * start every later operating point at this rate's bias levels
  alter vocm dc=0.9
  alter vic dc=0.9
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

  let case_number = 0
  while case_number < length(out_cm_mv)
    let out_cm = out_cm_mv[case_number]/1000
    let in_cm = in_cm_mv[case_number]/1000
    let out_tag = out_cm_mv[case_number]
    let in_tag = in_cm_mv[case_number]
    set case = o{$&out_tag}_i{$&in_tag}
    alter vocm dc=$&out_cm
    alter vic dc=$&in_cm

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
      echo "rate $rate, case $case, $point: Vod $vod V, loop gain $&low at 1 Hz, $&high at 10 Hz"
      if spread_pct < 1
        echo "loop_{$point}_{$rate}_{$case} = $&high"
      else
        echo "loop_{$point}_{$rate}_{$case} differs by $&spread_pct % between 1 Hz and 10 Hz, so it is not given"
      end

      * pf node time constant
      * With the outputs grounded at AC the loop is open there, so one run gives both parts of
      * each joined node. The cascode gate's capacitance comes from the current through the
      * injection capacitor, the sense output's capacitance and the diode's conductance from a
      * current injected there. That current is 1 uA, so each sense output moves about as far as
      * its cascode gate and neither leaks into the other through the joins. At 10 kHz and 100 kHz
      * the joins' inductors are open and the poles inside each admittance lie far above, so each
      * is a conductance beside a capacitance.
      alter cacp 1
      alter cacn 1
      alter iinjp ac=1e-6
      alter iinjn ac=-1e-6
      ac dec 1 10k 100k
      let gate_p = imag(-vinjp#branch/v(cgn))/(2*pi*frequency)
      let gate_n = imag(-vinjn#branch/v(cgp))/(2*pi*frequency)
      let sense_p = 1e-6/v(pfp)
      let sense_n = -1e-6/v(pfn)
      let cap_p = imag(sense_p)/(2*pi*frequency)
      let cap_n = imag(sense_n)/(2*pi*frequency)
      let spread_pct = 100*(abs(gate_p[0]/gate_p[1]-1)+abs(gate_n[0]/gate_n[1]-1)+abs(cap_p[0]/cap_p[1]-1)+abs(cap_n[0]/cap_n[1]-1))
      let spread_pct = spread_pct+100*(abs(real(sense_p[0])/real(sense_p[1])-1)+abs(real(sense_n[0])/real(sense_n[1])-1))
      let cgn_ff = gate_p[1]*1e15
      let cgp_ff = gate_n[1]*1e15
      let pfp_ff = cap_p[1]*1e15
      let pfn_ff = cap_n[1]*1e15
      let gp_us = real(sense_p[1])*1e6
      let gn_us = real(sense_n[1])*1e6
      let tau_p = (cgn_ff+pfp_ff)/gp_us
      let tau_n = (cgp_ff+pfn_ff)/gn_us
      echo "rate $rate, case $case, $point: PFP-CGN $&cgn_ff + $&pfp_ff fF on $&gp_us uS, PFN-CGP $&cgp_ff + $&pfn_ff fF on $&gn_us uS"
      if spread_pct < 1
        echo "tau_pfp_{$point}_{$rate}_{$case}_ns = $&tau_p"
        echo "tau_pfn_{$point}_{$rate}_{$case}_ns = $&tau_n"
      else
        echo "tau_pfp_{$point}_{$rate}_{$case}_ns and tau_pfn_{$point}_{$rate}_{$case}_ns are not given, the capacitances and conductances move by $&spread_pct % in all between 10 kHz and 100 kHz"
      end
      alter iinjp ac=0
      alter iinjn ac=0
      alter cacp 1e-18
      alter cacn 1e-18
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
    echo "rate $rate, case $case, base gain $&low dB at 1 Hz, $&high dB at 10 Hz"
    echo "base_{$rate}_{$case}_db = $&high"
    alter vinjp ac=0.5
    alter vinjn ac=-0.5
    alter vin ac=0

    let case_number = case_number + 1
  end
end
.endc
.end
