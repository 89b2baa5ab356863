* nitidrail model supply current at the lightest load

.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @ROOT@/benches/model_fixture.inc
ndut vin 0 vout vref ibias vddl pd boost vfb vfb gl_pd nitidrail_fitted
.include @MODEL_CARD@
iload vout 0 dc 10u

.control
set num_threads=1
op
let vin_current = -i(vvin)
echo "fit vin_a $&vin_current"
.endc
.end
