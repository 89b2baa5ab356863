* ldo_ea transconductance, tail node and gain

.include fixture.inc
.include ../ip/ldo_ea.sp
vvin vin 0 {vdd}

* bias block with boost low, replica leg loaded by a diode to 1.2 V
vpd_low pd 0 dc 0
ven en_hv 0 dc {vdd}
vboost boost 0 dc 0
xbias vin 0 ibias en_hv pd boost tail rsink bias_n ldo_bias
vrsink rsink_src 0 dc 1.2
rrsink rsink_src rsink 1meg

* inputs balanced at 1.0 V with the difference on vfb, output held at its working point through an ammeter
vvfb vfb 0 dc 1.0 ac 1
vpg pg 0 dc {vdd-0.6} ac 0
xea vin 0 vref vfb pg tail ldo_ea

.control
set num_threads=1
op
let vtail = v(tail)
echo "tail_v = $&vtail"
ac lin 1 100 100
let gm1 = 1e6*abs(i(vpg))
echo "gm1_us = $&gm1"
alter vvfb ac = 0
alter vpg ac = 1
ac lin 1 100 100
let gain = db(ac1.gm1/(1e6*abs(i(vpg))))
echo "gain_db = $&gain"
.endc
.end
