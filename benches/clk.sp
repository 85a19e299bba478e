* Clock generator timing and supply current

* Clock generator on its own supply
xclk vddc 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ph2l ph2lb genfold_clkgen
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}

* Clock through 50 ohm, 0.2 ns edges, 5 MS/s
vclk clks 0 pulse(0 {vdd} 10n 0.2n 0.2n 99.8n 200n)
rclk clks clk 50

* Switch terminals held at mid-supply
vmid mid 0 0.9

* PH1 loads: two S1, S4 and four CMFB switches
xl1in1 mid mid ph1 ph1b vdd 0 genfold_tg_in
xl1in2 mid mid ph1 ph1b vdd 0 genfold_tg_in
xl1rst mid mid ph1 ph1b vdd 0 genfold_tg_rst
xl1cm1 mid mid ph1 ph1b vdd 0 genfold_tg_cm
xl1cm2 mid mid ph1 ph1b vdd 0 genfold_tg_cm
xl1cm3 mid mid ph1 ph1b vdd 0 genfold_tg_cm
xl1cm4 mid mid ph1 ph1b vdd 0 genfold_tg_cm

* PH1E loads: two S3
xl1ecm1 mid mid ph1e ph1eb vdd 0 genfold_tg_cm
xl1ecm2 mid mid ph1e ph1eb vdd 0 genfold_tg_cm

* PH2 loads: two S2 and four CMFB switches
xl2fb1 mid mid ph2 ph2b vdd 0 genfold_tg_fb
xl2fb2 mid mid ph2 ph2b vdd 0 genfold_tg_fb
xl2cm1 mid mid ph2 ph2b vdd 0 genfold_tg_cm
xl2cm2 mid mid ph2 ph2b vdd 0 genfold_tg_cm
xl2cm3 mid mid ph2 ph2b vdd 0 genfold_tg_cm
xl2cm4 mid mid ph2 ph2b vdd 0 genfold_tg_cm

* PH2E loads: the next stage's two bottom-plate switches
xl2ecm1 mid mid ph2e ph2eb vdd 0 genfold_tg_cm
xl2ecm2 mid mid ph2e ph2eb vdd 0 genfold_tg_cm

* PH2L loads: the next stage's two input switches and four plate resets
xl2lin1 mid mid ph2l ph2lb vdd 0 genfold_tg_in
xl2lin2 mid mid ph2l ph2lb vdd 0 genfold_tg_in
xl2lrst1 mid mid ph2lb ph2l vdd 0 genfold_tg_cm
xl2lrst2 mid mid ph2lb ph2l vdd 0 genfold_tg_cm
xl2lrst3 mid mid ph2lb ph2l vdd 0 genfold_tg_cm
xl2lrst4 mid mid ph2lb ph2l vdd 0 genfold_tg_cm

.tran 20p 610n

* Non-overlap gaps, CLK falls at 310 ns and rises at 410 ns
.meas tran gap12 trig v(ph1) val={vdd/2} fall=1 td=305n targ v(ph2) val={vdd/2} rise=1 td=305n
.meas tran gap21 trig v(ph2) val={vdd/2} fall=1 td=405n targ v(ph1) val={vdd/2} rise=1 td=405n
.meas tran gap12_ns param='gap12*1e9'
.meas tran gap21_ns param='gap21*1e9'

* Early phases
.meas tran ph1e_lead trig v(ph1e) val={vdd/2} fall=1 td=305n targ v(ph1) val={vdd/2} fall=1 td=305n
.meas tran ph2e_lead trig v(ph2e) val={vdd/2} fall=1 td=405n targ v(ph2) val={vdd/2} fall=1 td=405n
.meas tran ph2e_lag trig v(ph2) val={vdd/2} rise=1 td=305n targ v(ph2e) val={vdd/2} rise=1 td=305n
.meas tran ph1e_lead_ns param='ph1e_lead*1e9'
.meas tran ph2e_lead_ns param='ph2e_lead*1e9'
.meas tran ph2e_lag_ns param='ph2e_lag*1e9'

* Late phase after PH2, both edges
.meas tran ph2l_rise_lag trig v(ph2) val={vdd/2} rise=1 td=305n targ v(ph2l) val={vdd/2} rise=1 td=305n
.meas tran ph2l_fall_lag trig v(ph2) val={vdd/2} fall=1 td=405n targ v(ph2l) val={vdd/2} fall=1 td=405n
.meas tran ph2l_rise_lag_ns param='ph2l_rise_lag*1e9'
.meas tran ph2l_fall_lag_ns param='ph2l_fall_lag*1e9'
.meas tran ph2l_after_ph2e trig v(ph2e) val={vdd/2} fall=1 td=405n targ v(ph2l) val={vdd/2} fall=1 td=405n
.meas tran ph2l_after_ph2e_ns param='ph2l_after_ph2e*1e9'

* Phase to complement misalignment, both edges of each pair
.meas tran sk1r trig v(ph1) val={vdd/2} rise=1 td=405n targ v(ph1b) val={vdd/2} fall=1 td=405n
.meas tran sk1f trig v(ph1) val={vdd/2} fall=1 td=305n targ v(ph1b) val={vdd/2} rise=1 td=305n
.meas tran sk1er trig v(ph1e) val={vdd/2} rise=1 td=405n targ v(ph1eb) val={vdd/2} fall=1 td=405n
.meas tran sk1ef trig v(ph1e) val={vdd/2} fall=1 td=305n targ v(ph1eb) val={vdd/2} rise=1 td=305n
.meas tran sk2r trig v(ph2) val={vdd/2} rise=1 td=305n targ v(ph2b) val={vdd/2} fall=1 td=305n
.meas tran sk2f trig v(ph2) val={vdd/2} fall=1 td=405n targ v(ph2b) val={vdd/2} rise=1 td=405n
.meas tran sk2er trig v(ph2e) val={vdd/2} rise=1 td=305n targ v(ph2eb) val={vdd/2} fall=1 td=305n
.meas tran sk2ef trig v(ph2e) val={vdd/2} fall=1 td=405n targ v(ph2eb) val={vdd/2} rise=1 td=405n
.meas tran sk2lr trig v(ph2l) val={vdd/2} rise=1 td=305n targ v(ph2lb) val={vdd/2} fall=1 td=305n
.meas tran sk2lf trig v(ph2l) val={vdd/2} fall=1 td=405n targ v(ph2lb) val={vdd/2} rise=1 td=405n
.meas tran skew_max_ns param='1e9*max(max(max(max(abs(sk1r),abs(sk1f)),max(abs(sk1er),abs(sk1ef))),max(max(abs(sk2r),abs(sk2f)),max(abs(sk2er),abs(sk2ef)))),max(abs(sk2lr),abs(sk2lf)))'

* Slowest 10 to 90 % edge of the phase lines
.meas tran tr_ph1 trig v(ph1) val={0.1*vdd} rise=1 td=405n targ v(ph1) val={0.9*vdd} rise=1 td=405n
.meas tran tf_ph1 trig v(ph1) val={0.9*vdd} fall=1 td=305n targ v(ph1) val={0.1*vdd} fall=1 td=305n
.meas tran tr_ph1b trig v(ph1b) val={0.1*vdd} rise=1 td=305n targ v(ph1b) val={0.9*vdd} rise=1 td=305n
.meas tran tf_ph1b trig v(ph1b) val={0.9*vdd} fall=1 td=405n targ v(ph1b) val={0.1*vdd} fall=1 td=405n
.meas tran tr_ph1e trig v(ph1e) val={0.1*vdd} rise=1 td=405n targ v(ph1e) val={0.9*vdd} rise=1 td=405n
.meas tran tf_ph1e trig v(ph1e) val={0.9*vdd} fall=1 td=305n targ v(ph1e) val={0.1*vdd} fall=1 td=305n
.meas tran tr_ph1eb trig v(ph1eb) val={0.1*vdd} rise=1 td=305n targ v(ph1eb) val={0.9*vdd} rise=1 td=305n
.meas tran tf_ph1eb trig v(ph1eb) val={0.9*vdd} fall=1 td=405n targ v(ph1eb) val={0.1*vdd} fall=1 td=405n
.meas tran tr_ph2 trig v(ph2) val={0.1*vdd} rise=1 td=305n targ v(ph2) val={0.9*vdd} rise=1 td=305n
.meas tran tf_ph2 trig v(ph2) val={0.9*vdd} fall=1 td=405n targ v(ph2) val={0.1*vdd} fall=1 td=405n
.meas tran tr_ph2b trig v(ph2b) val={0.1*vdd} rise=1 td=405n targ v(ph2b) val={0.9*vdd} rise=1 td=405n
.meas tran tf_ph2b trig v(ph2b) val={0.9*vdd} fall=1 td=305n targ v(ph2b) val={0.1*vdd} fall=1 td=305n
.meas tran tr_ph2e trig v(ph2e) val={0.1*vdd} rise=1 td=305n targ v(ph2e) val={0.9*vdd} rise=1 td=305n
.meas tran tf_ph2e trig v(ph2e) val={0.9*vdd} fall=1 td=405n targ v(ph2e) val={0.1*vdd} fall=1 td=405n
.meas tran tr_ph2eb trig v(ph2eb) val={0.1*vdd} rise=1 td=405n targ v(ph2eb) val={0.9*vdd} rise=1 td=405n
.meas tran tf_ph2eb trig v(ph2eb) val={0.9*vdd} fall=1 td=305n targ v(ph2eb) val={0.1*vdd} fall=1 td=305n
.meas tran tr_ph2l trig v(ph2l) val={0.1*vdd} rise=1 td=305n targ v(ph2l) val={0.9*vdd} rise=1 td=305n
.meas tran tf_ph2l trig v(ph2l) val={0.9*vdd} fall=1 td=405n targ v(ph2l) val={0.1*vdd} fall=1 td=405n
.meas tran tr_ph2lb trig v(ph2lb) val={0.1*vdd} rise=1 td=405n targ v(ph2lb) val={0.9*vdd} rise=1 td=405n
.meas tran tf_ph2lb trig v(ph2lb) val={0.9*vdd} fall=1 td=305n targ v(ph2lb) val={0.1*vdd} fall=1 td=305n
.meas tran edge_max_ns param='1e9*max(max(max(max(tr_ph1,tf_ph1),max(tr_ph1b,tf_ph1b)),max(max(tr_ph1e,tf_ph1e),max(tr_ph1eb,tf_ph1eb))),max(max(max(max(tr_ph2,tf_ph2),max(tr_ph2b,tf_ph2b)),max(max(tr_ph2e,tf_ph2e),max(tr_ph2eb,tf_ph2eb))),max(max(tr_ph2l,tf_ph2l),max(tr_ph2lb,tf_ph2lb))))'

* Supply current over two whole periods
.meas tran idd_avg avg i(vddc) from=210n to=610n
.meas tran idd_clk_ua param='-idd_avg*1e6'

.end
