* ldo_comp nulling resistance and current limit

.include fixture.inc
.include ../ip/ldo_comp.sp
vvin vin 0 {vdd}
vvout vout 0 dc 1.2

* bias block sinks the replica current, boost low
vpd_low pd 0 dc 0
ven en_hv 0 dc {vdd}
vboost boost 0 dc 0
xbias vin 0 ibias en_hv pd boost tail rsink bias_n ldo_bias
rtail vin tail 100k

* pass gate driven through an ammeter: AC for the resistance, a 0.9 V fall in 100 ns for the limit
vpg pg 0 dc 2.4 ac 1 pwl(0 2.4 1u 2.4 1.1u 1.5 3u 1.5)
xcomp pg vout rsink 0 vddl 0 ldo_comp

.control
set num_threads=1
op
let vrep = v(rsink)
echo "rep_gate_v = $&vrep"
ac lin 1 1meg 1meg
let rc = real(v(pg)/(-i(vpg)))/1000
echo "rc_kohm = $&rc"
tran 1n 3u
meas tran ilim max i(vpg) from=1u to=1.2u
let limit = 1e6*ilim
echo "ilim_ua = $&limit"
.endc
.end
