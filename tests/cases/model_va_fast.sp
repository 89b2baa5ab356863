* nitidrail model test, fast paths at rest and on a driven vout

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

* vout held at its rest level, then ramped at 1 V/us
vvout vout_src 0 dc 1.2 pwl(0 1.2 1u 1.2 1.3u @VOUT_END@ 2u @VOUT_END@)
rvout vout_src vout @RVOUT@

.control
op
let vout_v = v(vout)
let pg_v = v(ndut#pg)
let sn_v = v(ndut#sn)
let gn_v = v(ndut#gn)
let sp_v = v(ndut#sp)
let gp_v = v(ndut#gp)
echo "fit rest $&vout_v $&pg_v $&sn_v $&gn_v $&sp_v $&gp_v"
tran 1n 1.3u
wrdata model_va_fast.txt v(vout) v(ndut#pg) v(ndut#sn) v(ndut#gn) v(ndut#sp) v(ndut#gp)
.endc
.end
