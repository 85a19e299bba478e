* start_5m: start-up from a supply ramp at 5 MS/s
* The IP supply ramps from 0 in 1 us while CLK and IREF run.
.param period=200n rate=1 start=0 ramp=1u

* alternate +FS/2 and -FS/2 from the first period on
vsrcp srcp 0 pulse(0.7 1.1 {period-period/4} 0.2n 0.2n {period-0.2n} {2*period})
vsrcn srcn 0 pulse(1.1 0.7 {period-period/4} 0.2n 0.2n {period-0.2n} {2*period})

.include $ROOT/benches/sh_fixture.spice
.include $ROOT/spice/genfold_sh.spice

.control
save v(srcp) v(srcn) v(xsh.ph1e) v(ph2e) v(xsh.ph2) v(outp) v(outn) v(lap) v(lbp) v(lan) v(lbn) i(vsup)
tran 0.1n 8u 0 2n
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
