* nitidrail load step with fast edges

.include steady.inc
.param tedge=100n
.csparam maxstep={tedge/10}
vvin vin 0 {vdd}

* 10 to 500 uA at 20 us and back at 40 us, tapered to zero below 0.3 V
vctl ctl 0 pwl(0 10u 20u 10u {20u+tedge} 500u 40u 500u {40u+tedge} 10u 60u 10u)
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)
xdut vin 0 vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

* A time step of a tenth of the edge, so that the peaks are not stepped over
.control
set num_threads=1
tran 1n 60u 0 $&maxstep
wrdata edges.txt v(vout) v(xdut.xcore.xcomp_x) v(ctl)
.endc
.end
