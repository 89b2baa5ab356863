* nitidrail model comparison, fast load step on the transistors

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/nitidrail_analog.sp
.include @ROOT@/benches/model_fixture.inc
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog
.include @ROOT@/benches/model_edge.inc

* a time step of a tenth of the edge, so that the dip is not stepped over
.control
set num_threads=1
tran 1n 40u 0 10n
wrdata model_edge_transistors.txt v(vout)
.endc
.end
