* split: sh_5m's steps with the core's nodes recorded, then long holds
.param period=200n rate=1 start=1 ramp=1n
.include $ROOT/benches/sh_steps.spice

* start the CMFB near its settled value
.ic v(xsh.cmc)=0.62

.param tstop=4.2u
.include $ROOT/checks/split_record.spice
.end
