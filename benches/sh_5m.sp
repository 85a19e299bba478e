* sh_5m: full-scale steps at 5 MS/s
.param period=200n rate=1 start=1 ramp=1n
.include $ROOT/benches/sh_steps.spice

* start the CMFB near its settled value
.ic v(xsh.cmc)=0.62

.control
save v(srcp) v(srcn) v(xsh.ph1e) v(ph2e) v(xsh.ph2) v(outp) v(outn) v(lap) v(lbp) v(lan) v(lbn) i(vsup)
tran 0.1n 4.2u 0 2n
let src_p = v(srcp)
let src_n = v(srcn)
let ph1e = v(xsh.ph1e)
let ph2e = v(ph2e)
let ph2 = v(xsh.ph2)
let loadp = v(lap) - v(lbp)
let loadn = v(lan) - v(lbn)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata sh.dat src_p src_n ph1e ph2e ph2 outp outn loadp loadn idd
.endc
.end
