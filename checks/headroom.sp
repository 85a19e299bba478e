* headroom: cascode room, loop gain, gain and pf node time constant of one sizing trial

.include $ROOT/benches/core_fixture.spice

* core with both joins routed through the bench, as in ota_pf
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf pfp pfn cgp cgn vcm vcmb ph1 ph1b ph2 ph2b genfold_core
ljoinp pfp cgn 1G
ljoinn pfn cgp 1G
cinjp cgn injp 1
cinjn cgp injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5
iinjp 0 pfp dc 0 ac 0
iinjn 0 pfn dc 0 ac 0
cacp outp 0 1e-18
cacn outn 0 1e-18

* CMC servo at DC only, as in ota_pf, and the input servo placing Vod
vocm ocmt 0 dc 0.9
esense ocm 0 value={(v(outp)+v(outn))/2-v(ocmt)}
ecmc cme 0 value={0.9+0.9*tanh(1000*v(ocm)/0.9)}
lcmc cme cmc 1e15
vtarget target 0 dc 0
eservo sx 0 value={0.05*tanh(1000*(v(target)-v(outp)+v(outn)))}
lservo sx vd 1G
cservo vd vin 1
vin vin 0 dc 0 ac 0
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5

.control
* mid-scale, then both swing ends at an output common mode 30 mV high and low
compose targets values 0 0.8 0.8 -0.8 -0.8
compose cms values 0.9 0.93 0.87 0.93 0.87

foreach level 1 0
  alter erate gain=$level
  foreach point 0 1 2 3 4
    let target = targets[$point]
    let cm = cms[$point]
    alter vtarget dc = target
    alter vocm dc = cm
    op
    let vod = v(outp)-v(outn)
    echo "case $level $&vod"

    * Vsd less Vdsat of the cascodes and sources, unclipped
    let room = (abs(@m.xc.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xc.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
    echo "room m3 $&room"
    let room = (abs(@m.xc.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xc.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
    echo "room m4 $&room"
    let room = (abs(@m.xc.xota.xm5.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xc.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1000
    echo "room m5 $&room"
    let room = (abs(@m.xc.xota.xm6.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xc.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1000
    echo "room m6 $&room"
    let room = (@m.xc.xota.xm7.msky130_fd_pr__nfet_01v8[vds]-@m.xc.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])*1000
    echo "room m7 $&room"
    let room = (@m.xc.xota.xm8.msky130_fd_pr__nfet_01v8[vds]-@m.xc.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])*1000
    echo "room m8 $&room"

    * return ratio at the joins
    ac dec 1 10 10
    let ratio = real((v(pfp)-v(pfn))/(v(cgn)-v(cgp)))
    echo "loop $&ratio"

    * base gain and pf node time constant at mid-scale, as ota_pf measures them
    if $point = 0
      alter vinjp ac=0
      alter vinjn ac=0
      alter vin ac=1
      ac dec 1 10 10
      let base = db(v(outp)-v(outn))
      echo "base $&base"
      alter vinjp ac=0.5
      alter vinjn ac=-0.5
      alter vin ac=0
      alter cacp 1
      alter cacn 1
      alter iinjp ac=1e-6
      alter iinjn ac=-1e-6
      ac dec 1 10k 100k
      let gate = imag(-vinjp#branch/v(cgn))/(2*pi*frequency)
      let sense = 1e-6/v(pfp)
      let tau = (gate[1]+imag(sense[1])/(2*pi*frequency[1]))/real(sense[1])*1e9
      echo "tau $&tau"
      alter iinjp ac=0
      alter iinjn ac=0
      alter cacp 1e-18
      alter cacn 1e-18
    end
  end
end
.endc
.end
