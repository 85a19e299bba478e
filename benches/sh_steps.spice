* Step pattern for sh_5m and sh_1m25
* Eight periods at mid-scale, then -FS, +FS, -FS and mid-scale at input common modes of 0.8, 0.9 and 1.0 V.

.param t0={8*period-period/4}
.param c1=0.8 c2=0.9 c3=1.0 fs=0.8
.param ta={t0} tb={ta+period} tc={tb+period} td={tc+period}
.param te={td+period} tf={te+period} tg={tf+period} th={tg+period}
.param ti={th+period} tj={ti+period} tk={tj+period} tl={tk+period}
.param e=0.2n

vsrcp srcp 0 pwl(0 0.9 {ta} 0.9
+ {ta+e} {c1-fs/2} {tb} {c1-fs/2} {tb+e} {c1+fs/2} {tc} {c1+fs/2} {tc+e} {c1-fs/2} {td} {c1-fs/2} {td+e} {c1}
+ {te} {c1} {te+e} {c2-fs/2} {tf} {c2-fs/2} {tf+e} {c2+fs/2} {tg} {c2+fs/2} {tg+e} {c2-fs/2} {th} {c2-fs/2} {th+e} {c2}
+ {ti} {c2} {ti+e} {c3-fs/2} {tj} {c3-fs/2} {tj+e} {c3+fs/2} {tk} {c3+fs/2} {tk+e} {c3-fs/2} {tl} {c3-fs/2} {tl+e} {c3})
vsrcn srcn 0 pwl(0 0.9 {ta} 0.9
+ {ta+e} {c1+fs/2} {tb} {c1+fs/2} {tb+e} {c1-fs/2} {tc} {c1-fs/2} {tc+e} {c1+fs/2} {td} {c1+fs/2} {td+e} {c1}
+ {te} {c1} {te+e} {c2+fs/2} {tf} {c2+fs/2} {tf+e} {c2-fs/2} {tg} {c2-fs/2} {tg+e} {c2+fs/2} {th} {c2+fs/2} {th+e} {c2}
+ {ti} {c2} {ti+e} {c3+fs/2} {tj} {c3+fs/2} {tj+e} {c3-fs/2} {tk} {c3-fs/2} {tk+e} {c3+fs/2} {tl} {c3+fs/2} {tl+e} {c3})

.include $ROOT/benches/sh_fixture.spice
.include $ROOT/spice/genfold_sh.spice
