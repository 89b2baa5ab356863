* nitidrail model comparison, load step on the transistors

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/nitidrail_analog.sp
.include @ROOT@/benches/model_fixture.inc
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog
.include @ROOT@/benches/model_step.inc
.control
set num_threads=1
tran 0.05u 150u
wrdata model_step_transistors.txt v(vout) v(ctl) i(vvin)
.endc
.end
