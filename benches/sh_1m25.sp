* sh_1m25: full-scale steps at 1.25 MS/s
.param period=800n rate=0 start=1 ramp=1n
.include $ROOT/benches/sh_steps.spice

* start the CMFB near its settled value
.ic v(xsh.cmc)=0.56

.param tstop=16.8u
.include $ROOT/benches/sh_record.spice
.end
