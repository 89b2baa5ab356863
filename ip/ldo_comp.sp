* ldo_comp Miller compensation with triode nulling MOS

.subckt ldo_comp pg vout rsink boost vss
* CC of 10 pF as two 5 pF MIM plates, under the 5625 um2 limit of one device
xcc1 pg x cap_cmim w=57.7u l=57.7u
xcc2 pg x cap_cmim w=57.7u l=57.7u

* MRC, ten replica units in triode: about 22 kOhm at tt so that RC gm6 is near 1 + CL/CC = 6 at 10 uA load
xmrc x rsink vout vout sg13_hv_pmos w=10u l=3u ng=10

* replica diode at 0.5 uA in strong inversion (IC 15, VSG 0.98 V, overdrive about 0.39 V)
* MRC then saturates at 10 x 0.5 uA = 5 uA, above the 4 uA boosted tail
xrep rsink rsink vout vout sg13_hv_pmos w=1u l=3u ng=1

* bypass of MRC while boosted: below about 0.5 V of vout MRC is off and x would float, so CC
* is tied to vout here and the Miller loop limits the output slew; the switch opens itself near 1.2 V
xmbyp x boost vout vss sg13_hv_nmos w=1u l=1u ng=1

* wire loads
xwire_x x vss cparasitic c=10f
xwire_rsink rsink vss cparasitic c=5f
.ends ldo_comp
