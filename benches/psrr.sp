* nitidrail supply rejection

.include steady.inc
vvin vin 0 dc {vdd} ac 1

* 100 uA load, tapered to zero below 0.3 V
bload vout 0 i = 100u*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

.control
set num_threads=1
ac dec 20 10 10meg
let rejection = -db(v(vout)/v(vin))
wrdata psrr.txt rejection
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
.endc
.end
