* nitidrail model test, tail coupling on a driven vout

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
let ibias_v = v(ibias)
echo "fit rest $&vout_v $&ibias_v"
tran 1n 1.3u
wrdata model_va_tail.txt v(vout) v(ndut#ct) v(ndut#tl) v(ndut#lag)
.endc
.end
