* sweep_fold: a Schmitt trigger swept both ways as ota_dc sweeps

* supply and input through its source resistance
vsup vdd 0 {vdd}
vin drive 0 dc 0
rin drive in 1k

* six-transistor Schmitt trigger from the kit's devices, hysteresis a few hundred mV
xn1 x in 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xn2 out in x 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xn3 vdd out x 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xp1 y in vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xp2 out in y vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xp3 0 out y vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
cout out 0 5f

* idle event device on ground, as in ota_dc
* Without an event-driven device the simulator's compatibility mode solves every dc sweep point
* from a cold start, and both directions then trace the same curve.
aidle [0] [idle] adcidle
.model adcidle adc_bridge

.control
* sweep up and down in 1 mV steps, threshold where the output passes 0.9 V
dc vin 0 1.7 1m
meas dc rise_v find v(in) when v(out)=0.9 fall=1
set rise = "$&rise_v"
dc vin 1.7 0 -1m
meas dc fall_v find v(in) when v(out)=0.9 rise=1
let fold = ( $rise - fall_v ) * 1e3
echo "fold_mv = $&fold"
.endc
.end
