* ota_dc: open-loop DC sweeps of the core, both rates

* supplies and references
vsup vdd 0 {vdd}
vrefs refs 0 {vdd}
iref refs iref 10u
rref refs iref 10meg
vrate rates 0 {vdd}
rrate rates rate 1k
vvcm vcms 0 0.9
rvcm vcms vcm 100
cvcm vcm 0 20p

* hold phase on the CMFB switches
vph1 ph1s 0 0
rph1 ph1s ph1 50
vph1b ph1bs 0 {vdd}
rph1b ph1bs ph1b 50
vph2 ph2s 0 {vdd}
rph2 ph2s ph2 50
vph2b ph2bs 0 0
rph2b ph2bs ph2b 50

* core with the positive-feedback joins closed
xb vdd 0 iref rate vbn vbnc vbp vbpf vcmb genfold_bias
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf rate pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core

* CMC servo on the output common mode
esense ocm 0 value={(v(outp)+v(outn))/2-0.9}
ecmc cme cref ocm 0 20
vcref cref 0 dc 0.6
lcmc cme cmc 1G

* input at 0.9 V common mode, offset servo on Vod plus the sweep
* The sweep steps 0.2 uV near the offset, for the gain fit, and 1 uV elsewhere.
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5
voffset oref 0 dc 0
eoffset osx oref outp outn -1000
loffset osx os 1G
vstep step 0 dc 0
estep vd os value={1u*v(step)-0.8u*40*tanh(v(step)/40)}

* replica of M12, set to its terminal voltages after each operating point
vrd rd 0 dc 0.8
vrg rg 0 dc 1
vrs rs 0 dc 0.25
xm12r rd rg rs 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* Newton needs more than the default iterations on the pf loop
.option itl1=300 itl2=300

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn cmc vd os pfn vbpf vdd xc.xota.n1 xc.xota.n3

foreach rate 5m 1m25
  if $rate eq '1m25'
    alter vrate dc=0
  end

  * servos find the operating point at mid-scale
  alter ecmc gain=20
  alter vcref dc=0.6
  alter eoffset gain=-1000
  alter voffset dc=0
  op
  let vod_mv = (v(outp)-v(outn))*1000
  let ocm_mv = ((v(outp)+v(outn))/2-0.9)*1000
  let cmc = v(cmc)
  echo "rate $rate operating point: Vod $&vod_mv mV, output common mode error $&ocm_mv mV, CMC $&cmc V"
  let os = v(os)
  let cmc = v(cmc)
  let drain = v(pfn)
  let gate = v(vbpf)
  let source = v(xc.xota.n1)
  let vds = drain-source
  let vsd5 = v(vdd)-v(xc.xota.n3)
  set held = ( $&os $&cmc $&drain $&gate $&source $&vds $&vsd5 )

  * hold CMC and the offset for the sweeps
  alter ecmc gain=0
  alter vcref dc=$held[2]
  alter eoffset gain=0
  alter voffset dc=$held[1]
  alter vrd dc=$held[3]
  alter vrg dc=$held[4]
  alter vrs dc=$held[5]

  * up, then down
  dc vstep -1032 1032 1
  let vid = v(inp)-v(inn)
  wrdata dc_{$rate}_up.dat vid outp outn
  let span = (vecmax(vid)-vecmin(vid))*1e3
  let extremes = vector(4)
  let extremes[0] = vecmin(v(outp))
  let extremes[1] = vecmax(v(outp))
  let extremes[2] = vecmin(v(outn))
  let extremes[3] = vecmax(v(outn))
  echo "rate $rate up sweep over $&span mV: OUTP $&extremes[0] to $&extremes[1] V, OUTN $&extremes[2] to $&extremes[3] V"
  let vdsat = @m.xm12r.msky130_fd_pr__nfet_01v8[vdsat]
  let id = @m.xm12r.msky130_fd_pr__nfet_01v8[id]
  dc vstep 1032 -1032 -1
  let vid = v(inp)-v(inn)
  wrdata dc_{$rate}_down.dat vid outp outn
  let extremes = vector(4)
  let extremes[0] = vecmin(v(outp))
  let extremes[1] = vecmax(v(outp))
  let extremes[2] = vecmin(v(outn))
  let extremes[3] = vecmax(v(outn))
  echo "rate $rate down sweep: OUTP $&extremes[0] to $&extremes[1] V, OUTN $&extremes[2] to $&extremes[3] V"

  * M12 and M5 at mid-scale
  let vds_mv = $held[6]*1000
  let vdsat_mv = vdsat*1000
  let id_na = id*1e9
  let vsd5_mv = $held[7]*1000
  if $rate eq '5m'
    echo "m12_vds_mv = $&vds_mv"
    echo "m12_vdsat_mv = $&vdsat_mv"
    echo "m12_id_na = $&id_na"
    echo "vsd5_mv = $&vsd5_mv"
  else
    echo "m12_vds_{$rate}_mv = $&vds_mv"
    echo "m12_vdsat_{$rate}_mv = $&vdsat_mv"
    echo "m12_id_{$rate}_na = $&id_na"
    echo "vsd5_{$rate}_mv = $&vsd5_mv"
  end
end
.endc
.end
