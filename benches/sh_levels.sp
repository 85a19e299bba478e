* sh_levels: nine-level staircase at 5 MS/s
.param period=200n rate=1 start=1 ramp=1n

* eight periods of warm-up at mid-scale, then -FS to +FS in 0.2 V steps of the differential input
.param d0=0 d1=-0.8 d2=-0.6 d3=-0.4 d4=-0.2 d5=0 d6=0.2 d7=0.4 d8=0.6 d9=0.8
.param t1={8*period-period/4} t2={t1+period} t3={t2+period} t4={t3+period} t5={t4+period}
.param t6={t5+period} t7={t6+period} t8={t7+period} t9={t8+period}
vsrcp srcp 0 pwl(0 {0.9+d0/2} {t1} {0.9+d0/2} {t1+0.2n} {0.9+d1/2} {t2} {0.9+d1/2} {t2+0.2n} {0.9+d2/2}
+ {t3} {0.9+d2/2} {t3+0.2n} {0.9+d3/2} {t4} {0.9+d3/2} {t4+0.2n} {0.9+d4/2} {t5} {0.9+d4/2} {t5+0.2n} {0.9+d5/2}
+ {t6} {0.9+d5/2} {t6+0.2n} {0.9+d6/2} {t7} {0.9+d6/2} {t7+0.2n} {0.9+d7/2} {t8} {0.9+d7/2} {t8+0.2n} {0.9+d8/2}
+ {t9} {0.9+d8/2} {t9+0.2n} {0.9+d9/2})
vsrcn srcn 0 pwl(0 {0.9-d0/2} {t1} {0.9-d0/2} {t1+0.2n} {0.9-d1/2} {t2} {0.9-d1/2} {t2+0.2n} {0.9-d2/2}
+ {t3} {0.9-d2/2} {t3+0.2n} {0.9-d3/2} {t4} {0.9-d3/2} {t4+0.2n} {0.9-d4/2} {t5} {0.9-d4/2} {t5+0.2n} {0.9-d5/2}
+ {t6} {0.9-d5/2} {t6+0.2n} {0.9-d6/2} {t7} {0.9-d6/2} {t7+0.2n} {0.9-d7/2} {t8} {0.9-d7/2} {t8+0.2n} {0.9-d8/2}
+ {t9} {0.9-d8/2} {t9+0.2n} {0.9-d9/2})

.include $ROOT/benches/sh_fixture.spice
.include $ROOT/spice/genfold_sh.spice

* start the CMFB near its settled value
.ic v(xsh.cmc)=0.62

.param tstop=3.6u
.include $ROOT/benches/sh_record.spice
.end
