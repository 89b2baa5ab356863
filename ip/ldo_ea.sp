* ldo_ea error amplifier first stage

.subckt ldo_ea vin vss vref vfb pg tail
* input pair at 1 uA a side: IC 0.15, gm/ID 25, gm1 25 uS at tt (28.8 uS at ss), VGS 0.54 V
* each side is 50u/2u as four 12.5u/2u units, drawn in the common-centroid order ABBAABBA (A on vfb)
* an even count a side gives both sides one centroid, with two drains facing each way
* single 12.5u fingers make exactly 50u and keep the row within its place in the band
xm1a d1 vfb tail vss sg13_hv_nmos w=12.5u l=2u ng=1
xm1b d1 vfb tail vss sg13_hv_nmos w=12.5u l=2u ng=1
xm1c d1 vfb tail vss sg13_hv_nmos w=12.5u l=2u ng=1
xm1d d1 vfb tail vss sg13_hv_nmos w=12.5u l=2u ng=1
xm2a d2 vref tail vss sg13_hv_nmos w=12.5u l=2u ng=1
xm2b d2 vref tail vss sg13_hv_nmos w=12.5u l=2u ng=1
xm2c d2 vref tail vss sg13_hv_nmos w=12.5u l=2u ng=1
xm2d d2 vref tail vss sg13_hv_nmos w=12.5u l=2u ng=1

* end dummies of the pair row, off, each sharing the outer drain (d1) of the A unit beside it
xmd1 d1 vss d1 vss sg13_hv_nmos w=12.5u l=2u ng=1
xmd2 d1 vss d1 vss sg13_hv_nmos w=12.5u l=2u ng=1

* cascodes with their gates on vin keep the pair drains below vin - 0.7 V, so that the pair sees
* under 3.3 V from gate to drain in power-down, when vfb is at 0 V and the mirror side floats to vin
* each at IC 0.36 and gm/ID 22.5 for 1 uA
xmc1 mir vin d1 vss sg13_hv_nmos w=10u l=1u ng=1
xmc2 pg vin d2 vss sg13_hv_nmos w=10u l=1u ng=1

* end dummies of the cascode row, off
xmcd1 vss vss vss vss sg13_hv_nmos w=10u l=1u ng=1
xmcd2 vss vss vss vss sg13_hv_nmos w=10u l=1u ng=1

* mirror load on vin at IC 9.7 and gm/ID 6.9, so gm3 (6.9 uS) adds little offset beside gm1
xm3 mir mir vin vin sg13_hv_pmos w=4u l=4u ng=1
xm4 pg mir vin vin sg13_hv_pmos w=4u l=4u ng=1

* end dummies of the mirror row, off
xmpd1 vin vin vin vin sg13_hv_pmos w=4u l=4u ng=1
xmpd2 vin vin vin vin sg13_hv_pmos w=4u l=4u ng=1
.ends ldo_ea
