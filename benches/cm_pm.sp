* cm_pm: common-mode loop gain through the CMFB capacitors, track and hold

.include $ROOT/benches/stage_fixture.spice

* core on the top plates
xc vdd 0 topn topp outp outn cmc vbn vbnc vbp vbpf pfp pfn pfn pfp vcm vcmb ph1 ph1b ph2 ph2b genfold_core

* test currents: common mode into both outputs, and into CMC
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0
icmc 0 cmc dc 0 ac 0

* DC servos on Vod, the top plates and CMC
* Each senses through a 1 GH / 1 F low-pass and drives through 1 GH, so none acts in AC.
* The top-plate servo sets Vod to 0 in hold. Its gain is 0 in track, where S3 holds the top plates at VCM.
esensed sensed 0 outp outn 1
lsensed sensed sensedf 1G
csensed sensedf 0 1
eservod servod 0 sensedf 0 1000
eservop servop 0 value={0.9+0.05*tanh(v(servod))}
eservon servon 0 value={0.9-0.05*tanh(v(servod))}
lservop servop topp 1G
lservon servon topn 1G
esensec sensec 0 value={(v(outp)+v(outn))/2-0.9}
lsensec sensec sensecf 1G
csensec sensecf 0 1
ecmc cme 0 value={0.9+0.9*tanh(1000*v(sensecf)/0.9)}
lcmc cme cmc 1G

* outputs started at the servos' targets, as the fixture starts the bias
.nodeset v(outp)=0.9 v(outn)=0.9

.control
save outp outn cmc vbn vbnc vbp vbpf vcmb

foreach phase 1 2
  if $phase = 1
    set config = "ph1"
    alter eph1 gain=1
    alter eph1b gain=0
    alter eph1e gain=1
    alter eph1eb gain=0
    alter eph2 gain=0
    alter eph2b gain=1
    alter eph2e gain=0
    alter eph2eb gain=1
    alter erst gain=1
    alter erstb gain=0
    alter eservod gain=0
  else
    set config = "ph2"
    alter eph1 gain=0
    alter eph1b gain=1
    alter eph1e gain=0
    alter eph1eb gain=1
    alter eph2 gain=1
    alter eph2b gain=0
    alter eph2e gain=1
    alter eph2eb gain=0
    alter erst gain=0
    alter erstb gain=1
    alter eservod gain=1000
  end

  foreach level 1 0
    if $level = 1
      set rate = "5m"
    else
      set rate = "1m25"
    end
    alter erate gain=$level

    * start the later operating points at this rate's bias levels
    op
    let level_vbn = v(vbn)
    let level_vbnc = v(vbnc)
    let level_vbp = v(vbp)
    let level_vbpf = v(vbpf)
    let level_vcmb = v(vcmb)
    alter vstart_vbn dc = level_vbn
    alter vstart_vbnc dc = level_vbnc
    alter vstart_vbp dc = level_vbp
    alter vstart_vbpf dc = level_vbpf
    alter vstart_vcmb dc = level_vcmb

    * operating point
    op
    let vod_mv = (v(outp)-v(outn))*1e3
    let ocm = (v(outp)+v(outn))/2
    let cmc = v(cmc)
    echo "$config, rate $rate: Vod $&vod_mv mV, output common mode $&ocm V, CMC $&cmc V"

    * impedances from a common-mode current into the outputs, then from a current into CMC
    alter ioutp ac=0.5
    alter ioutn ac=0.5
    alter icmc ac=0
    ac dec 40 1k 10g
    let zoo = (v(outp)+v(outn))/2
    let zco = v(cmc)
    set output_plot = $curplot
    alter ioutp ac=0
    alter ioutn ac=0
    alter icmc ac=1
    ac dec 40 1k 10g
    let zoc = (v(outp)+v(outn))/2
    let zcc = v(cmc)
    let zoo = {$output_plot}.zoo
    let zco = {$output_plot}.zco
    alter icmc ac=0

    * The passive network between the outputs and CMC is reciprocal, so the part of the admittance
    * matrix that is not is the transconductance of the CMC sinks. Its return ratio is the loop gain.
    let det = zoo*zcc-zoc*zco
    let yoo = zcc/det
    let yoc = -zoc/det
    let yco = -zco/det
    let ycc = zoo/det
    let gm = yoc-yco
    let loop = -gm*yco/(yoo*ycc-yco*yco)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let low_db = loop_db[0]
    let gm_us = real(gm[0])*1e6
    echo "$config, rate $rate: loop gain $&low_db dB at 1 kHz, sink transconductance $&gm_us uS"
    meas ac ugf_{$config}_{$rate}_hz when loop_db=0 fall=1
    meas ac phase_{$config}_{$rate}_deg find loop_deg at=ugf_{$config}_{$rate}_hz
    let pm = 180+phase_{$config}_{$rate}_deg
    echo "pm_{$config}_{$rate}_deg = $&pm"
  end
end
.endc
.end
