* nitidrail regulation over load

.include steady.inc
vvin vin 0 {vdd}

* load control in amperes, tapered to zero below 0.3 V
vctl ctl 0 dc 10u
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

.control
set num_threads=1
dc vctl 10u 500u 5u
let vmin = vecmin(v(vout))
let vmax = vecmax(v(vout))
let error = 100*max(abs(vmax-1.2), abs(vmin-1.2))/1.2
echo "vout_error_pct = $&error"
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
.endc
.end
