* nitidrail model fit of the quiescent current

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/nitidrail_analog.sp
.include @ROOT@/benches/model_fixture.inc

* 10 uA load through an ammeter, tapered to zero below 0.3 V
vmeas vout load 0
bload load 0 i = 10u*min(1, max(v(load), 0)/0.3)
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

.control
set num_threads=1
tran 0.5u 200u
meas tran vin_current avg i(vvin) from=180u to=200u
meas tran load_current avg i(vmeas) from=180u to=200u
let supply = -vin_current
echo "fit vin_a $&supply"
echo "fit load_a $&load_current"
.endc
.end
