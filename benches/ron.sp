* Switch on-resistance over the signal range

* Closed gates
xin a1 b1 vdd 0 vdd 0 genfold_tg_in
xfb a2 b2 vdd 0 vdd 0 genfold_tg_fb
xcm a3 b3 vdd 0 vdd 0 genfold_tg_cm
xrst a4 b4 vdd 0 vdd 0 genfold_tg_rst
vdd vdd 0 {vdd}

* Common level with 10 mV forced across each gate
vc c 0 0.9
va1 a1 c 5m
vb1 c b1 5m
va2 a2 c 5m
vb2 c b2 5m
va3 a3 c 5m
vb3 c b3 5m
va4 a4 c 5m
vb4 c b4 5m

.control
dc vc 0.5 1.4 0.01

* Resistance of each gate
let ron_in = -0.01 / i(va1)
let ron_fb = -0.01 / i(va2)
let ron_cm = -0.01 / i(va3)
let ron_rst = -0.01 / i(va4)

* Extremes over the range
meas dc ron_max_in_ohm max ron_in
meas dc ron_max_fb_ohm max ron_fb
meas dc ron_max_cm_ohm max ron_cm
meas dc ron_max_rst_ohm max ron_rst
let ron_var_in_ohm = vecmax(ron_in) - vecmin(ron_in)
echo "ron_var_in_ohm = $&ron_var_in_ohm"
.endc
.end
