* nitidrail load step

.include steady.inc
vvin vin 0 {vdd}

* 10 to 500 uA and back with 5 us edges, tapered to zero below 0.3 V
vctl ctl 0 pwl(0 10u 40u 10u 45u 500u 85u 500u 90u 10u 150u 10u)
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

.control
set num_threads=1
tran 0.05u 150u
wrdata loadstep.txt v(vout) v(ctl)
meas tran vstart avg v(vout) from=30u to=40u
meas tran vlow min v(vout) from=40u to=90u
meas tran vhigh max v(vout) from=85u to=150u
let undershoot = 1000*(vstart - vlow)
let overshoot = 1000*(vhigh - vstart)
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
