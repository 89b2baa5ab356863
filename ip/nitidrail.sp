* nitidrail top level

.subckt nitidrail vin vss vout vref ibias vddl clk pd ready
xanalog vin vss vout vref ibias vddl pd boost vfb vfb gl_pd nitidrail_analog

* The sequencer is reset by gl_pd, which is high in power-down and stays high until the shifter has
* enabled the bias, so that an enable from power-down, and a first power-on in which the shifter
* starts in power-down, starts with boost.
xsequencer vddl vss clk gl_pd boost ready ldo_sequencer
.ends nitidrail
