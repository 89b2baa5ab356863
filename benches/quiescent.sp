* nitidrail quiescent current

.include steady.inc
.param iload=10u
vvin vin 0 {vdd}

* load through an ammeter, tapered to zero below 0.3 V
vmeas vout load 0
bload load 0 i = {iload}*min(1, max(v(load), 0)/0.3)
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

.control
set num_threads=1
tran 0.5u 200u
meas tran iin avg i(vvin) from=180u to=200u
meas tran iout avg i(vmeas) from=180u to=200u
let iq = 1e6*(-iin - iout)
echo "iq_ua = $&iq"
.endc
.end
