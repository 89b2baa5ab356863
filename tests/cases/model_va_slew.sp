* nitidrail model test, first-stage slew into the pass gate with the loop open

.control
pre_osdi @OSDI@
.endc
vvin vin 0 3.3
vref vref 0 dc 1.0
bbias vin ibias i = 1u*min(1, max(v(vin)-v(ibias), 0)/0.1)
vvddl vddl 0 1.2
vpd pd 0 dc 0
vboost boost 0 dc @BOOST@

* vfb steps from 100 mV below vref to 100 mV above it
vvfb vfb 0 pwl(0 0.9 1u 0.9 1.001u 1.1)
ndut vin 0 vout vref ibias vddl pd boost vfb_div vfb gl_pd known
.model known nitidrail_model @PARAMS@

.control
tran 1n 4u
wrdata model_va_slew.txt v(ndut#pg)
.endc
.end
