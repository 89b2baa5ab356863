* nitidrail model comparison, fast load step on the model

.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @ROOT@/benches/model_fixture.inc
ndut vin 0 vout vref ibias vddl pd boost vfb vfb gl_pd nitidrail_fitted
.include @MODEL_CARD@
.include @ROOT@/benches/model_edge.inc

* a time step of a tenth of the edge, so that the dip is not stepped over
.control
set num_threads=1
tran 1n 40u 0 10n
wrdata model_edge_model.txt v(vout)
.endc
.end
