* nitidrail loop gain broken at the divider

.include steady.inc
.include ../ip/ldo_pass.sp
.include ../ip/ldo_bias.sp
.include ../ip/ldo_adapt.sp
.include ../ip/ldo_fast.sp
.include ../ip/ldo_shift.sp
.include ../ip/ldo_por.sp
.include ../ip/ldo_cout.sp
.param iload=10u cadd=0
vvin vin 0 {vdd}

* load tapered to zero below 0.3 V, with the domain's own capacitance (1 fF stands for none)
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.3)
cdomain vout 0 {max(cadd, 1f)}

* probe between the divider tap and the amplifier input, closed at DC
vinject vfb vfb_div dc 0 ac 0
iinject 0 vfb dc 0 ac 0
xdut vin 0 vout vref ibias vddl pd boost vfb_div vfb seq_reset nitidrail_analog

.include loop_gain.inc
.include loop_rc.inc
.end
