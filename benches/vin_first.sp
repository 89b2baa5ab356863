* nitidrail first power-on with vin ahead of vddl

.include fixture.inc
.include ../ip/nitidrail.sp
.include ../ip/ldo_sequencer.sp

* vin ramps to its corner value in 10 us while the logic supply, pd and the clock stay at 0 V
vvin vin 0 pwl(0 0 10u {vdd} 30u {vdd})
vlogic vddl_off 0 dc 0
vpd pd_src 0 dc 0
rpd pd_src pd 1k
vclk clk_src 0 dc 0
rclk clk_src clk 1k

* 100 uA load, tapered to zero below 0.3 V
bload vout 0 i = 100u*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl_off clk pd ready nitidrail

.control
set num_threads=1
tran 10n 30u
write stress.raw
meas tran vout_max_v max v(vout) from=0 to=30u
meas tran pg_end find v(xdut.xanalog.pg) at=30u
meas tran ibias_end find v(ibias) at=30u
meas tran vin_end find v(vin) at=30u
let headroom = vin_end - pg_end
echo "pg_below_vin_v = $&headroom"
echo "ibias_pin_v = $&ibias_end"
.endc
.end
