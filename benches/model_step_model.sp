* nitidrail model comparison, load step on the model

.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @ROOT@/benches/model_fixture.inc
ndut vin 0 vout vref ibias vddl pd boost vfb vfb gl_pd nitidrail_fitted
.include @MODEL_CARD@
.include @ROOT@/benches/model_step.inc
.control
set num_threads=1
tran 0.05u 150u
wrdata model_step_model.txt v(vout) v(ctl) i(vvin)
.endc
.end
