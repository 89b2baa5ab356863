* nitidrail model test, regulation, power-down and boost

.control
pre_osdi @OSDI@
.endc
vvin vin 0 3.3
vref vref 0 dc 1.0
bbias vin ibias i = 1u*min(1, max(v(vin)-v(ibias), 0)/0.1)
vvddl vddl 0 1.2
vpd pd 0 dc 0
vboost boost 0 dc 0
iload vout 0 dc 10u
ndut vin 0 vout vref ibias vddl pd boost vfb vfb gl_pd known
.model known nitidrail_model @PARAMS@

.control
op
let vout_v = v(vout)
let vin_a = -i(vvin)
let gl_pd_v = v(gl_pd)
echo "fit enabled_10u $&vout_v $&vin_a $&gl_pd_v"
alter iload dc = 500u
op
let vout_v = v(vout)
let vin_a = -i(vvin)
echo "fit enabled_500u $&vout_v $&vin_a"
alter iload dc = 10u
alter vboost dc = 1.2
op
let vout_v = v(vout)
let vin_a = -i(vvin)
echo "fit boosted $&vout_v $&vin_a"
alter vboost dc = 0
alter iload dc = 0
alter vpd dc = 1.2
op
let vout_v = v(vout)
let vin_a = -i(vvin)
let gl_pd_v = v(gl_pd)
echo "fit powered_down $&vout_v $&vin_a $&gl_pd_v"
.endc
.end
