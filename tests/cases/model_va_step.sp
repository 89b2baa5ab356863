* nitidrail model test, load step into a pinned pass device and an RC output

.control
pre_osdi @OSDI@
.endc
vvin vin 0 3.3
vref vref 0 dc 1.0
bbias vin ibias i = 1u*min(1, max(v(vin)-v(ibias), 0)/0.1)
vvddl vddl 0 1.2
vpd pd 0 dc 0
vboost boost 0 dc 0
ndut vin 0 vout vref ibias vddl pd boost vfb vfb gl_pd known
.model known nitidrail_model @PARAMS@
.include @ROOT@/benches/model_step.inc

.control
tran 0.05u 150u
wrdata model_va_step.txt v(vout) v(ctl)
.endc
.end
