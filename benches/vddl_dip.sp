* nitidrail recovery from a loss of vddl while enabled

.include fixture.inc
.include ../ip/nitidrail.sp
.include ../ip/ldo_sequencer.sp
vvin vin 0 {vdd}

* wake up at 5 us, then vddl falls at 30 us, stays at 0 V until 32 us and is back at 32.5 us
vlogic vddl_dip 0 pwl(0 {vddl} 30u {vddl} 30.5u 0 32u 0 32.5u {vddl})
vpd pd_src 0 pwl(0 {vddl} 5u {vddl} 5.005u 0)
rpd pd_src pd 1k
vclk clk_src 0 pulse(0 {vddl} 0.25u 5n 5n 0.495u 1u)
rclk clk_src clk 1k

* 100 uA load, tapered to zero below 0.3 V
bload vout 0 i = 100u*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl_dip clk pd ready nitidrail

.control
set num_threads=1
tran 10n 70u
write stress.raw
meas tran vout_before avg v(vout) from=28u to=30u
meas tran vout_peak_v max v(vout) from=30u to=70u
meas tran vout_v avg v(vout) from=68u to=70u
.endc
.end
