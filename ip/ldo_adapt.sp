* ldo_adapt load-adaptive tail and replica sink

.subckt ldo_adapt vin vss isense bias_n gl_pd tail rsink
* sense diode, 10u/2u at up to 1.3 uA of excess: IC about 1, so the legs below stay saturated at 0.15 V
xmin isense isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1

* offset leg, a tenth of a 4u/2u bias unit: about 55 nA, so nothing is added below about 20 uA of load
xmoff isense bias_n vss vss sg13_hv_nmos w=1u l=5u ng=1

* tail legs, eight diode units for a gain of 8
xmt1 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1
xmt2 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1
xmt3 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1
xmt4 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1
xmt5 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1
xmt6 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1
xmt7 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1
xmt8 tail isense ceiling vss sg13_hv_nmos w=10u l=2u ng=1

* ceiling, 28 bias units for 14 uA under the diode and the tail legs
* Without it a start with the pass gate low is a second operating point. The sense current drives
* the tail past what the first-stage mirror can return, the pass gate stays low and vout sits at vin.
* The first stage stops pulling the pass gate up with about 18 uA added to its tail (ss, 1.8 V).
xmceil ceiling bias_n vss vss sg13_hv_nmos w=112u l=2u ng=14

* replica sink leg, one diode unit for a gain of 1
* Its source stays on vss, because rsink falls to about 20 mV at full load, below the ceiling node.
* Its share then grows as the ceiling node lifts, which only brings on the limit of rsink's headroom.
xmr1 rsink isense vss vss sg13_hv_nmos w=10u l=2u ng=1

* gate-line pull-down for power-down, 0.3u/2u, leaks far less than the 30 nA sense current at 10 uA
xmpd isense gl_pd vss vss sg13_hv_nmos w=0.3u l=2u ng=1

* wire loads
xwire_isense isense vss cparasitic c=5f
xwire_ceiling ceiling vss cparasitic c=5f
.ends ldo_adapt
