* ldo_bias bias mirror and ibias switch

.subckt ldo_bias vin vss ibias en_hv gl_pd boost tail rsink bias
* ibias switch, two in series so that neither sees the whole vin across its oxide in power-down
* the upper device has its gate on vin and holds the lower drain near vin - 0.7 V
xmca ibias vin ca vss sg13_hv_nmos w=10u l=1u ng=1
xmsw ca en_hv bias vss sg13_hv_nmos w=10u l=1u ng=1

* diode, two units of W/L 2 at 0.5 uA each: IC 1.0, gm/ID 17.4, VGS 0.62 V, for a low VDS,sat
xmd1 bias bias vss vss sg13_hv_nmos w=4u l=2u ng=1
xmd2 bias bias vss vss sg13_hv_nmos w=4u l=2u ng=1

* tail leg, four units for 2 uA
xmt1 tail bias vss vss sg13_hv_nmos w=4u l=2u ng=1
xmt2 tail bias vss vss sg13_hv_nmos w=4u l=2u ng=1
xmt3 tail bias vss vss sg13_hv_nmos w=4u l=2u ng=1
xmt4 tail bias vss vss sg13_hv_nmos w=4u l=2u ng=1

* boost leg, four more units through a vddl-level switch, doubles the tail only
xmb1 tail bias bsrc vss sg13_hv_nmos w=4u l=2u ng=1
xmb2 tail bias bsrc vss sg13_hv_nmos w=4u l=2u ng=1
xmb3 tail bias bsrc vss sg13_hv_nmos w=4u l=2u ng=1
xmb4 tail bias bsrc vss sg13_hv_nmos w=4u l=2u ng=1
xmbsw bsrc boost vss vss sg13_hv_nmos w=8u l=0.5u ng=1

* replica sink, one unit for 0.5 uA
xmr1 rsink bias vss vss sg13_hv_nmos w=4u l=2u ng=1

* gate-line pull-down for power-down, 0.3u/40u, weaker than the 1 uA pin current, so that the switch
* node ca stays up for the time between gl_pd rising and en_hv falling on entry into power-down.
* At 1u/2u it took the gate line down first, en_hv's fall then coupled ca below 0 V and xmca, its
* gate on vin, saw 3.74 V at the fast corner.
xmpd bias gl_pd vss vss sg13_hv_nmos w=0.3u l=40u ng=1

* wire loads
xwire_ca ca vss cparasitic c=3f
xwire_bias bias vss cparasitic c=10f
xwire_bsrc bsrc vss cparasitic c=3f
xwire_tail tail vss cparasitic c=5f
xwire_rsink rsink vss cparasitic c=5f
.ends ldo_bias
