* Transient runs and records for the split bench
* The first run is sh_5m's and writes sh.dat as benches/sh_record.spice does, with the core's nodes
* in sh_split.dat. The second run holds six levels for 1.2 us each and writes hold.dat and
* hold_split.dat.
* The fold nodes carry the drawn core's names: signoff turns xcore.xota.n3 into xcore.xota_n3 only
* under a drawn cell placed in the deck itself, and genfold_core sits inside genfold_sh here.

.save v(srcp) v(srcn) v(xsh.ph1e) v(ph2e) v(xsh.ph2) v(outp) v(outn) v(lap) v(lbp) v(lan) v(lbn) i(vsup)
+ v(xsh.topp) v(xsh.topn) v(xsh.xcore.xota_n3) v(xsh.xcore.xota_n4) v(xsh.pfp) v(xsh.pfn) v(refs)
.tran 0.1n {tstop} 0 2n

.control
set wr_singlescale
set wr_vecnames

foreach pass 1 2
  if $pass = 1
    * steps of sh_5m
    set record = sh
    run
    let supply = v(refs)[0]
  else
    set record = hold

    * clock at the sample rate for eight periods at mid-scale, then six long holds
    * Each long hold is 100 ns of tracking and 1.2 us of holding, so the pf node settles at every corner;
    * the eight periods first let the switched-capacitor CMFB settle as in sh_5m. The levels are -FS,
    * +FS, -FS, mid-scale, +FS/8 and -FS/8 at 1.0 V input common mode, each input stepping 50 ns before
    * its track phase as in sh_steps.spice, so that the mid-scale hold follows a -FS hold.
    let period = 200n
    let edge = 0.2n
    let warm = 8
    let track = 100n
    let hold = 1.3u
    let cm = 1.0
    let levels = vector(6)
    let levels[0] = -0.8
    let levels[1] = 0.8
    let levels[2] = -0.8
    let levels[3] = 0
    let levels[4] = 0.1
    let levels[5] = -0.1
    set clock = ( 0 $&supply )
    let k = 0
    while k < warm
      let fall = k*period + period/2
      let fallen = fall + edge
      let rise = (k + 1)*period
      let risen = rise + edge
      set clock = ( $clock $&fall $&supply $&fallen 0 $&rise 0 $&risen $&supply )
      let k = k + 1
    end
    set plus = ( 0 $&cm )
    set minus = ( 0 $&cm )
    let k = 0
    while k < length(levels)
      let base = warm*period + k*hold
      let fall = base + track
      let fallen = fall + edge
      let rise = base + hold
      let risen = rise + edge
      set clock = ( $clock $&fall $&supply $&fallen 0 $&rise 0 $&risen $&supply )
      let change = base - 50n
      let changed = change + edge
      let before = k - 1
      if k = 0
        let p0 = cm
        let n0 = cm
      else
        let p0 = cm + levels[before]/2
        let n0 = cm - levels[before]/2
      end
      let p1 = cm + levels[k]/2
      let n1 = cm - levels[k]/2
      set plus = ( $plus $&change $&p0 $&changed $&p1 )
      set minus = ( $minus $&change $&n0 $&changed $&n1 )
      let k = k + 1
    end
    let stop = warm*period + length(levels)*hold + 40n
    alter @vclk[pwl] = [ $clock ]
    alter @vsrcp[pwl] = [ $plus ]
    alter @vsrcn[pwl] = [ $minus ]
    tran 0.1n $&stop 0 2n
  end

  * record the phases, the load and the core's nodes
  let src_p = v(srcp)
  let src_n = v(srcn)
  let ph1e = v(xsh.ph1e)
  let ph2e = v(ph2e)
  let ph2 = v(xsh.ph2)
  let loadp = v(lap) - v(lbp)
  let loadn = v(lan) - v(lbn)
  let idd = -i(vsup)
  let topp = v(xsh.topp)
  let topn = v(xsh.topn)
  let n3 = v(xsh.xcore.xota_n3)
  let n4 = v(xsh.xcore.xota_n4)
  let pfp = v(xsh.pfp)
  let pfn = v(xsh.pfn)
  wrdata {$record}.dat src_p src_n ph1e ph2e ph2 outp outn loadp loadn idd
  wrdata {$record}_split.dat topp topn n3 n4 pfp pfn
end
.endc
