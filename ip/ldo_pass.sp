* ldo_pass pass device, load sense and power-down switches

.subckt ldo_pass vin vss pg vout pgup_b pd isense bias_n
* pass PMOS, 40 fingers of 10 um: IC 0.11, gm/ID 23, gm6 267 uS, VSG 0.55 V at 11.5 uA (tt)
* and IC 5.6, VSG 0.80 V at 500 uA
xmp vout pg vin vin sg13_hv_pmos w=400u l=0.5u ng=40

* pg pull-up for power-down, gate from the clamped shifter output
xmup pg pgup_b vin vin sg13_hv_pmos w=2u l=0.5u ng=1

* vout discharge, gate at vddl level; about 30 uA at VGS 1.08 V empties 50 pF in a few us
xmdis vout pd vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* load sense
* 1u/0.5u, one finger of the pass device's width. A lone finger carries less per um than the
* 40-finger array, so Ipass/isense is about 375 at 500 uA (352 to 398 over corners and vin), not 400.
xmsense sense_drain pg vin vin sg13_hv_pmos w=1u l=0.5u ng=1
* 4u/0.5u, IC about 1.5 at 1.25 uA, so that its VSG and the sense drain move little with load
xmcasc sense_mid cascode_gate sense_drain vin sg13_hv_pmos w=4u l=0.5u ng=1
* 8u/0.5u guard, gate on pd, well on vin
* In power-down isense is at 0 V and the cascode gate rises to vin once its sink stops. The guard
* holds sense_mid about a threshold above pd, so the cascode sees about 1.6 V from gate to drain.
* With pd at 0 V and no bias (vin before vddl, loss of vddl) the well on vin raises the guard's
* threshold to about 1 V, sense_mid rests near 1 V and the cascode sees at most about 2.6 V.
* At vin 1.8 V it still passes 1.25 uA with sense_mid near 1.05 V (ss, -20 C).
xmguard isense pd sense_mid vin sg13_hv_pmos w=8u l=0.5u ng=1
* sense path levels in power-down
* Both nodes are isolated by off devices in power-down, so an operating point can leave them near
* 0 V, and at vin 3.6 V the sense device or the cascode would then see more than 3.3 V.
* 0.3u/1u keeper, gate on pg, holds the sense drain within about 1.3 V of pg while pg is at vin.
* It is off when enabled, when pg sits below the sense drain or less than its threshold above it.
* A PMOS keeper on pgup_b was tried and taken out, because its gate loaded the shifter latch while
* vin rose before vddl and vout rose to 1.17 V there (0.3u/30u) or 24 mV higher (0.3u/0.5u).
xmkeep vin pg sense_drain vss sg13_hv_nmos w=0.3u l=1u ng=1
* 0.3u/1u diode from pd, lifts sense_mid to about vddl less a threshold in power-down and is off
* when pd is low
xmlift pd pd sense_mid vss sg13_hv_nmos w=0.3u l=1u ng=1

* cascode gate stack
* Two PMOS diodes from vin at 20 nA put the sense drain about one diode below vin (0.35 to 0.6 V
* at 500 uA over corners), near the pass device's 0.6 V at vin 1.8 V. The 20 nA slews the node
* at about 1 V/us, so it follows a falling vin, which bias_p does not at -20 C.
* 1u/2u, sets the sense drain's VSD
xmstack1 stack_mid stack_mid vin vin sg13_hv_pmos w=1u l=2u ng=1
* 4u/0.5u, the cascode's size and well, so its VSG cancels the cascode's
xmstack2 cascode_gate cascode_gate stack_mid vin sg13_hv_pmos w=4u l=0.5u ng=1
* 0.4u/1u, gate on vin, keeps the sink's drain near vin - 0.6 V while the stack floats up
xmsinkc cascode_gate vin sink_top vss sg13_hv_nmos w=0.4u l=1u ng=1
* 0.4u/5.5u on bias_n, 17 to 24 nA over corners and off in power-down
xmsink sink_top bias_n vss vss sg13_hv_nmos w=0.4u l=5.5u ng=1

* wire loads
xwire_pg pg vss cparasitic c=20f
xwire_vout vout vss cparasitic c=20f
xwire_pgup_b pgup_b vss cparasitic c=3f
xwire_isense isense vss cparasitic c=3f
xwire_sense_drain sense_drain vss cparasitic c=2f
xwire_sense_mid sense_mid vss cparasitic c=2f
xwire_cascode_gate cascode_gate vss cparasitic c=2f
xwire_stack_mid stack_mid vss cparasitic c=2f
xwire_sink_top sink_top vss cparasitic c=2f
.ends ldo_pass
