* nitidrail top level

.subckt nitidrail vin vss vout vref ibias vddl clk pd ready
xanalog vin vss vout vref ibias vddl pd boost vfb vfb nitidrail_analog
xsequencer vddl vss clk pd boost ready ldo_sequencer
.ends nitidrail
