* ldo_pass pass device and power-down switches

.subckt ldo_pass vin vss pg vout pgup_b pd
* pass PMOS, 40 fingers of 10 um: IC 0.11, gm/ID 23, gm6 267 uS, VSG 0.55 V at 11.5 uA (tt)
* and IC 5.6, VSG 0.80 V at 500 uA
xmp vout pg vin vin sg13_hv_pmos w=400u l=0.5u ng=40

* pg pull-up for power-down, gate from the clamped shifter output
xmup pg pgup_b vin vin sg13_hv_pmos w=2u l=0.5u ng=1

* vout discharge, gate at vddl level; about 30 uA at VGS 1.08 V empties 50 pF in a few us
xmdis vout pd vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* wire loads
xwire_pg pg vss cparasitic c=20f
xwire_vout vout vss cparasitic c=20f
xwire_pgup_b pgup_b vss cparasitic c=3f
.ends ldo_pass
