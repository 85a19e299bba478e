* On-resistance of S1 and S3 against level, for the model's tracking

* closed gates with 10 mV across each
xin a1 b1 vdd 0 vdd 0 genfold_tg_in
xcm a3 b3 vdd 0 vdd 0 genfold_tg_cm
vdd vdd 0 {vdd}
vc c 0 0.9
va1 a1 c 5m
vb1 c b1 5m
va3 a3 c 5m
vb3 c b3 5m

.control
set wr_singlescale
set wr_vecnames
dc vc 0.3 1.5 0.02
let ron_in = -0.01 / i(va1)
let ron_cm = -0.01 / i(va3)
wrdata ron.dat ron_in ron_cm
.endc
.end
