* Clock generator timing for the model: track window, hold window and sampling delay
* The deck sets period.

* Clock generator on its own supply
xclk vddc 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ph2l ph2lb genfold_clkgen
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}

* Clock through 50 ohm, 0.2 ns edges, high (track) first
vclk clks 0 pulse({vdd} 0 {period/2} 0.2n 0.2n {period/2-0.2n} {period})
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

.tran 20p {2.2*period} 0 0.1n

* second period: PH1 rises near 1.0 period, PH1E falls near 1.5, PH2 rises after it and PH2E falls near 2.0
.meas tran t_ph1_rise when v(ph1)={vdd/2} rise=1 td={0.9*period}
.meas tran t_ph1e_fall when v(ph1e)={vdd/2} fall=1 td={0.9*period}
.meas tran t_ph2_rise when v(ph2)={vdd/2} rise=1 td={1.4*period}
.meas tran t_ph2e_fall when v(ph2e)={vdd/2} fall=1 td={1.6*period}
.meas tran track_ns param='(t_ph1e_fall-t_ph1_rise)*1e9'
.meas tran window_ns param='(t_ph2e_fall-t_ph2_rise)*1e9'
.meas tran sample_delay_ns param='(t_ph1e_fall-1.5*period)*1e9'
.end
