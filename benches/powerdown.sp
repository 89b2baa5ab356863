* nitidrail power-down with its sequencer

.include fixture.inc
.include ../ip/nitidrail.sp
.include ../ip/ldo_sequencer.sp
vvin vin 0 {vdd}

* pd held high and the 1 MHz clock running, each through 1 kOhm with 5 ns edges
vpd pd_src 0 dc {vddl}
rpd pd_src pd 1k
vclk clk_src 0 pulse(0 {vddl} 0.25u 5n 5n 0.495u 1u)
rclk clk_src clk 1k

* 100 uA load, tapered to zero below 0.3 V
bload vout 0 i = 100u*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl clk pd ready nitidrail

.control
set num_threads=1
tran 10n 20u
write stress.raw
meas tran iin avg i(vvin) from=15u to=20u
meas tran vpg find v(xdut.xanalog.pg) at=20u
meas tran vout_v find v(vout) at=20u
let ipd = -1e9*iin
echo "ipd_na = $&ipd"
echo "pg_v = $&vpg"
.endc
.end
