* Transient run and record for the whole-circuit benches
* The deck sets tstop. The waveforms go to sh.dat for meas/sh.tcl.

.save v(srcp) v(srcn) v(xsh.ph1e) v(ph2e) v(xsh.ph2) v(outp) v(outn) v(lap) v(lbp) v(lan) v(lbn) i(vsup)
.tran 0.1n {tstop} 0 2n

.control
run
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
