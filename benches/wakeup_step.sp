* nitidrail load step with fast edges just after wake-up

.include fixture.inc
.include ../ip/nitidrail.sp
.include ../ip/ldo_sequencer.sp
vvin vin 0 {vdd}

* pd falls at 5 us; pd and the 1 MHz clock each through 1 kOhm with 5 ns edges
vpd pd_src 0 pwl(0 {vddl} 5u {vddl} 5.005u 0)
rpd pd_src pd 1k
vclk clk_src 0 pulse(0 {vddl} 0.25u 5n 5n 0.495u 1u)
rclk clk_src clk 1k

* ready rises at 18.26 us at every corner; 10 to 500 uA in 100 ns from 19.3 us and back from 29.3 us
vctl ctl 0 pwl(0 10u 19.3u 10u 19.4u 500u 29.3u 500u 29.4u 10u 40u 10u)
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl clk pd ready nitidrail

.control
set num_threads=1
tran 10n 40u
let half = 0.5*v(vddl)[0]
meas tran tready when v(ready)=$&half rise=1
let ready_lead_us = 1e6*(19.3e-6 - tready)
echo "ready_lead_us = $&ready_lead_us"
wrdata edges.txt v(vout) v(xdut.xanalog.xcore.xcomp_x) v(ctl)
.endc
.end
