* ldo_comp Miller compensation with triode nulling MOS

.subckt ldo_comp pg vout rsink boost_hv boost_b vss
* CC of 10 pF as two 5 pF MIM plates, under the 5625 um2 limit of one device
xcc1 pg x cap_cmim w=57.7u l=57.7u
xcc2 pg x cap_cmim w=57.7u l=57.7u

* MRC, ten replica units in triode: about 22 kOhm at tt so that RC gm6 is near 1 + CL/CC = 6 at 10 uA load
xmrc1 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc2 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc3 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc4 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc5 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc6 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc7 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc8 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc9 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrc10 x rsink vout vout sg13_hv_pmos w=1u l=3u ng=1

* replica diode at 0.5 uA in strong inversion (IC 15, VSG 0.98 V, overdrive about 0.39 V)
* MRC then saturates at 10 x 0.5 uA = 5 uA, above the 4 uA boosted tail
xrep rsink rsink vout vout sg13_hv_pmos w=1u l=3u ng=1

* end dummies of the MRC row, off
xmrcd1 vout vout vout vout sg13_hv_pmos w=1u l=3u ng=1
xmrcd2 vout vout vout vout sg13_hv_pmos w=1u l=3u ng=1

* MRC bypass while boosted
* MRC conducts only once vout is above about 1.0 V (ss), so x would float below it. The
* transmission gate ties CC to vout over the whole wake-up, and the Miller loop limits the slew.
* about 20 kOhm in series with the gate keeps a nulling resistance of about 10 kOhm while boosted;
* with the gate alone the boosted loop fell to 44 degrees at 10 uA (ss, vin 3.6 V)
xrbyp x xg vss rhigh w=1u l=13.5u
* 4u/0.5u, gate at boost_hv (about 2.2 V), conducts from vout = 0 V until its body-raised threshold
xmbyp xg boost_hv vout vss sg13_hv_nmos w=4u l=0.5u ng=1
* 4u/0.5u, gate at 0 V, takes over from vout = |Vtp| and stays on at 1.2 V. A wider device
* ties x to vout while vin ramps before vddl, and vout then rises with the pass gate held low.
xmbypp xg boost_b vout vout sg13_hv_pmos w=4u l=0.5u ng=1
.ends ldo_comp
