* nitidrail_analog regulator without its sequencer

.subckt nitidrail_analog vin vss vout vref ibias vddl pd boost vfb_div vfb seq_reset
xcore vin vss vref vout pg tail rsink boost_hv boost_b vfb_div vfb ldo_core
xpass vin vss pg vout pgup_b pd isense bias_n ldo_pass
xadapt vin vss isense bias_n gl_pd tail rsink ldo_adapt
xfast vin vss vout pg bias_n boost tail ldo_fast
xcout vout vss ldo_cout
xbias vin vss ibias en_hv gl_pd boost tail rsink bias_n ldo_bias
xshift vin vddl vss pd boost pgup_b en_hv gl_pd boost_hv boost_b vout vddl_low ldo_shift
xpor vddl vss gl_pd vddl_low seq_reset ldo_por
.ends nitidrail_analog
