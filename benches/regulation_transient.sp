* nitidrail regulation from a slow load ramp

.include steady.inc
* vin ramps up in 20 us, from an operating point with every supply of the regulator at 0 V
vvin vin 0 pwl(0 0 20u {vdd})

* load held at 10 uA, then a 1 ms ramp to 500 uA, tapered to zero below 0.3 V
vctl ctl 0 pwl(0 10u 300u 10u 1300u 500u 1500u 500u)
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

* The regulator settles for 280 us before the ramp. The settled ends cross-check the DC sweep of the
* regulation bench without solving an operating point of the running regulator.
.control
set num_threads=1
tran 1u 1500u
meas tran vlight avg v(vout) from=280u to=300u
meas tran vfull avg v(vout) from=1480u to=1500u
let error = 100*max(abs(vlight-1.2), abs(vfull-1.2))/1.2
echo "vout_light_v = $&vlight"
echo "vout_full_v = $&vfull"
echo "vout_error_pct = $&error"
.endc
.end
