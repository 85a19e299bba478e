* start_1m25: start-up from a supply ramp at 1.25 MS/s
* The IP supply ramps from 0 in 1 us while CLK and IREF run.
.param period=800n rate=0 start=0 ramp=1u

* alternate +FS/2 and -FS/2 from the first period on
vsrcp srcp 0 pulse(0.7 1.1 {period-period/4} 0.2n 0.2n {period-0.2n} {2*period})
vsrcn srcn 0 pulse(1.1 0.7 {period-period/4} 0.2n 0.2n {period-0.2n} {2*period})

.include $ROOT/benches/sh_fixture.spice
.include $ROOT/spice/genfold_sh.spice

.param tstop=16u
.include $ROOT/benches/sh_record.spice
.end
