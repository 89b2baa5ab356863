* nitidrail wake-up restarted by a pd pulse

.include fixture.inc
.include ../ip/nitidrail.sp
.include ../ip/ldo_sequencer.sp
vvin vin 0 {vdd}

.param glitch=2u

* pd falls at 5 us, is high again from 10 us for the glitch's length during the boosted count, then low
vpd pd_src 0 pwl(0 {vddl} 5u {vddl} 5.005u 0 10u 0 10.005u {vddl} {10u+glitch} {vddl} {10.005u+glitch} 0)
bglitch glitch_end 0 v={10u+glitch}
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
let second = v(glitch_end)[0]
let boost_time = second + 1u
meas tran vboost find v(xdut.boost) at=$&boost_time
let half = 0.5*v(vddl)[0]
meas tran tready when v(ready)=$&half rise=1 from=$&second
let readiness = 1e6*(tready - second)
echo "boost_v = $&vboost"
echo "ready_us = $&readiness"
echo "vout_v = $&vfinal"
echo "vout_peak_v = $&vpeak"
.endc
.end
