* nitidrail_analog regulator without its sequencer

.subckt nitidrail_analog vin vss vout vref ibias vddl pd boost vfb_div vfb gl_pd
xcore vin vss vref vout pg tail rsink boost_hv boost_b vfb_div vfb ldo_core
xpass vin vss pg vout pgup_b pd ldo_pass
xcout vout vss ldo_cout
xbias vin vss ibias en_hv gl_pd boost tail rsink ldo_bias
xshift vin vddl vss pd boost pgup_b en_hv gl_pd boost_hv boost_b ldo_shift
.ends nitidrail_analog
