* ldo_core layout core

* vfb_div is the divider tap and vfb the amplifier input; the level above joins them, and the loop bench breaks them apart
.subckt ldo_core vin vss vref vout pg tail rsink boost_hv boost_b vfb_div vfb
xea vin vss vref vfb pg tail ldo_ea
xcomp pg vout rsink boost_hv boost_b vss ldo_comp
xdiv vout vfb_div vss ldo_divider
.ends ldo_core
