* nitidrail model, sensor burst profile

.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @ROOT@/benches/model_fixture.inc
ndut vin 0 vout vref ibias vddl pd boost vfb vfb gl_pd nitidrail_fitted
.include @MODEL_CARD@

* idle at 10 uA with bursts to 500 uA, tapered to zero below 0.3 V
vctl ctl 0 pwl(@PROFILE@)
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)

.control
set num_threads=1
tran 0.5u 10m 0 1u
wrdata @OUTPUT@ v(vout) v(ctl) i(vvin)
.endc
.end
