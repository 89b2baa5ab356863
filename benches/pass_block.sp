* ldo_pass load sense ratio

vvin vin 0 {vdd}

* bias gate line from 1 uA into two 4u/2u diodes, as in ldo_bias
ibias 0 bias_n dc 1u
xbias1 bias_n bias_n 0 0 sg13_hv_nmos w=4u l=2u ng=1
xbias2 bias_n bias_n 0 0 sg13_hv_nmos w=4u l=2u ng=1

* pass gate swept below vin, vout held at 1.2 V through an ammeter, enabled
vpg pg vin dc -0.6
vvout vout 0 dc 1.2
vpgup pgup_b vin dc 0
vpd pd 0 dc 0

* sense current into a 1u/2u NMOS diode through an ammeter
vsense isense isense_load dc 0
xload isense_load isense_load 0 0 sg13_hv_nmos w=1u l=2u ng=1
xpass vin 0 pg vout pgup_b pd isense bias_n ldo_pass

.control
set num_threads=1

* sweep the gate at the corner's supply
dc vpg -0.2 -1.4 -2m
let sense10 = 0
let sense100 = 0
let sense500 = 0
meas dc sense10 find i(vsense) when i(vvout)=10u
meas dc sense100 find i(vsense) when i(vvout)=100u
meas dc sense500 find i(vsense) when i(vvout)=500u
if sense10 <= 0 or sense100 <= 0 or sense500 <= 0
  echo "pass_block: sense current not found"
  quit 1
end
let isense10 = 1e6*sense10
let isense100 = 1e6*sense100
let isense500 = 1e6*sense500
let ratio10 = 10u/sense10
let ratio100 = 100u/sense100
let ratio500 = 500u/sense500
echo "isense_10u_ua = $&isense10"
echo "isense_100u_ua = $&isense100"
echo "isense_500u_ua = $&isense500"
echo "ratio_10u = $&ratio10"
echo "ratio_100u = $&ratio100"
echo "ratio_500u = $&ratio500"

* repeat at both ends of the supply range
alter vvin dc = 1.8
dc vpg -0.2 -1.4 -2m
let low = 0
meas dc low find i(vsense) when i(vvout)=500u
if low <= 0
  echo "pass_block: sense current not found at 1.8 V"
  quit 1
end
let ratio_low = 500u/low
set low_ratio = "$&ratio_low"
alter vvin dc = 3.6
dc vpg -0.2 -1.4 -2m
let high = 0
meas dc high find i(vsense) when i(vvout)=500u
if high <= 0
  echo "pass_block: sense current not found at 3.6 V"
  quit 1
end
let ratio_high = 500u/high
let ratio_low = $low_ratio
let spread = 100*abs(ratio_high - ratio_low)/ratio_low
if ratio_high < ratio_low
  let spread = 100*abs(ratio_high - ratio_low)/ratio_high
end
echo "ratio_500u_1v8 = $&ratio_low"
echo "ratio_500u_3v6 = $&ratio_high"
echo "ratio_spread_pct = $&spread"
.endc
.end
