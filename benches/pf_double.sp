* pf_double: loop gain with R14 and R15 twice as long, beside the drawn core
* The variant is a netlist copy of the core with only those two lengths changed, written by
* tools/variant.tcl, so the bench needs no device names and runs beside an extracted core too.
* It is a known-answer case for the loop-gain expression, never a design.

.include $ROOT/benches/core_fixture.spice
.include $ROOT/build/netlist/genfold_core_r2x.spice

* drawn core, both joins routed through the bench as in ota_pf
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf pfp pfn cgp cgn vcm vcmb ph1 ph1b ph2 ph2b genfold_core
ljoinp pfp cgn 1G
ljoinn pfn cgp 1G
cinjp cgn injp 1
cinjn cgp injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5
esense ocm 0 value={(v(outp)+v(outn))/2-0.9}
ecmc cme 0 value={0.9+0.9*tanh(1000*v(ocm)/0.9)}
lcmc cme cmc 1G
ccmc cmc 0 1
eservo sx 0 value={0.05*tanh(1000*(v(outn)-v(outp)))}
lservo sx vd 1G
cservo vd 0 1
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5

* the variant, on its own servos; the CMFB capacitors play no part at 10 Hz
xd vdd 0 dinp dinn doutp doutn dcmc vbn vbnc vbp vbpf dpfp dpfn dcgp dcgn vcm vcmb ph1 ph1b ph2 ph2b genfold_core_r2x
ldjoinp dpfp dcgn 1G
ldjoinn dpfn dcgp 1G
cdinjp dcgn dinjp 1
cdinjn dcgp dinjn 1
vdinjp dinjp 0 dc 0 ac 0.5
vdinjn dinjn 0 dc 0 ac -0.5
edsense docm 0 value={(v(doutp)+v(doutn))/2-0.9}
edcmc dcme 0 value={0.9+0.9*tanh(1000*v(docm)/0.9)}
ldcmc dcme dcmc 1G
cdcmc dcmc 0 1
edservo dsx 0 value={0.05*tanh(1000*(v(doutn)-v(doutp)))}
ldservo dsx dvd 1G
cdservo dvd 0 1
edip dinp inc dvd 0 0.5
edin dinn inc dvd 0 -0.5

* outputs started at the servos' targets, as the fixture starts the bias
.nodeset v(outp)=0.9 v(outn)=0.9 v(doutp)=0.9 v(doutn)=0.9

.control
* return ratios at mid-scale, 5 MS/s
op
let vod = (v(outp)-v(outn))*1e3
let dvod = (v(doutp)-v(doutn))*1e3
let vsd5 = (v(vdd)-v(xc.xota.n3))*1e3
let dvsd5 = (v(vdd)-v(xd.xota.n3))*1e3
echo "Vod $&vod mV drawn, $&dvod mV variant"
echo "Vsd5 $&vsd5 mV drawn, $&dvsd5 mV variant"
ac dec 1 1 10
let ratio = real((v(pfp)-v(pfn))/(v(cgn)-v(cgp)))
let dratio = real((v(dpfp)-v(dpfn))/(v(dcgn)-v(dcgp)))
let low = ratio[0]
let high = ratio[1]
let dlow = dratio[0]
let dhigh = dratio[1]
let rise = dhigh-high
echo "loop gain $&low and $&dlow at 1 Hz"
echo "loop_mid_5m = $&high"
echo "loop_mid_5m_r2x = $&dhigh"
echo "loop_rise_r2x = $&rise"
.endc
.end
