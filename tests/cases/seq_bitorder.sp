* ldo_sequencer bit-order testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include "$ROOT/ip/ldo_sequencer.sp"

.param vddl=1.2
.temp 27

* Supplies
Vvddl vddl 0 {vddl}
Vvss vss 0 0

* Power-down
* The clock pin is held low while pd toggles 16 times (1 to 17 us), which
* only resets the logic. With in_bits swapped, the same pattern would clock
* a running sequencer and release boost. pd then rises at 18 us for the reset
* check and falls at 24.3 us for the wake-up.
Vpd_toggle pd_toggle 0 PULSE(0 {vddl} 1u 5n 5n 495n 1u 16)
Vpd_wake pd_src pd_toggle PWL(0 0 18u 0 18.005u {vddl} 24.3u {vddl} 24.305u 0)
Rpd pd_src pd 1k

* Clock from 20.5 us
Vclk clk_src 0 PULSE(0 {vddl} 20.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k

* Sequencer and its loads
Xseq vddl vss clk pd boost ready ldo_sequencer
Xload_boost boost vss cparasitic c=20f
Xload_ready ready vss cparasitic c=50f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(pd) v(clk) v(boost) v(ready)
tran 10n 42u

* Check the clock-free pd pattern
meas tran swap_boost_min min v(boost) from=1.5u to=18u
meas tran swap_ready_max max v(ready) from=1.5u to=18u

* Check the reset levels
meas tran reset_boost avg v(boost) from=22u to=24u
meas tran reset_ready avg v(ready) from=22u to=24u

* Time the wake-up
meas tran pd_fall when v(pd)=0.6 fall=1 td=24u
meas tran boost_fall when v(boost)=0.6 fall=1 td=24u
meas tran ready_rise when v(ready)=0.6 rise=1 td=24u
let boost_fall_us = (boost_fall - pd_fall)*1e6
let ready_rise_us = (ready_rise - pd_fall)*1e6

* Report
echo "boost_reset_v = $&reset_boost"
echo "ready_reset_v = $&reset_ready"
echo "boost_fall_us = $&boost_fall_us"
echo "ready_rise_us = $&ready_rise_us"
echo "swap_boost_min_v = $&swap_boost_min"
echo "swap_ready_max_v = $&swap_ready_max"
.endc

.end
