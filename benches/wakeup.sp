* nitidrail wake-up with its sequencer

.include fixture.inc
.include ../ip/nitidrail.sp
.include ../ip/ldo_sequencer.sp
vvin vin 0 {vdd}

* pd falls at 5 us; pd and the 1 MHz clock each through 1 kOhm with 5 ns edges
vpd pd_src 0 pwl(0 {vddl} 5u {vddl} 5.005u 0)
rpd pd_src pd 1k
vclk clk_src 0 pulse(0 {vddl} 0.25u 5n 5n 0.495u 1u)
rclk clk_src clk 1k

* 100 uA load, tapered to zero below 0.3 V
bload vout 0 i = 100u*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl clk pd ready nitidrail

.control
set num_threads=1
tran 10n 45u
write stress.raw
meas tran vfinal avg v(vout) from=43u to=45u
meas tran vpeak max v(vout) from=5u to=45u
let error = abs(v(vout) - vfinal)
let band = 0.02*vfinal
meas tran tsettle when error=$&band cross=last
let half = 0.5*v(vddl)[0]
meas tran tready when v(ready)=$&half rise=1
meas tran vpin find v(ibias) at=45u
let settle = 1e6*(tsettle - 5u)
let readiness = 1e6*(tready - 5u)
echo "settle_us = $&settle"
echo "ready_us = $&readiness"
echo "vout_v = $&vfinal"
echo "vout_peak_v = $&vpeak"
echo "ibias_pin_v = $&vpin"
.endc
.end
