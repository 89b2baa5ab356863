* ldo_fast fast paths of the pass gate

.subckt ldo_fast vin vss vout pg bias_n boost tail
* bias legs
* 0.5u/9u, 1/36 of a 4u/2u bias unit, about 15 nA at tt
xmleg_n sink_n bias_n vss vss sg13_hv_nmos w=0.5u l=9u ng=1
* 0.5u/12u, about 11 nA, so that the rising path rests near the falling path with its larger cross feed
xmleg_p sink_p bias_n vss vss sg13_hv_nmos w=0.5u l=12u ng=1
* gates on vin: in power-down the stacks float up to vin, and these keep the leg drains a
* threshold below it, so that the legs with 0 V on bias_n stay under 3.3 V from gate to drain
xmcas_p gate_p vin sink_p vss sg13_hv_nmos w=1u l=1u ng=1
xmcas_n anchor_p vin sink_n vss sg13_hv_nmos w=1u l=1u ng=1
* 1u/0.5u mirror that feeds the NMOS stack from vin
xmanchor anchor_p anchor_p vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmfeed feed_n anchor_p vin vin sg13_hv_pmos w=1u l=0.5u ng=1
* gate on vss: in power-down gate_n falls to 0 V while the feed gates sit near vin. This device
* holds feed_n about a threshold above 0 V there, so the feeds stay under 3.3 V from gate to drain.
xmcas_f gate_n vss feed_n vin sg13_hv_pmos w=1u l=1u ng=1

* replica stacks
* The rising stack is a quarter of its path devices, so that path rests at 4 times its stack
* current. The falling stack is 1u/1u over 2u/2u against the 2u/0.5u common-gate device and the
* 4u/2u diode, about 2.8 times, and more in fact, because the short device has the lower threshold.
* Both paths rest near 150 nA at tt (60 to 80 nA at ss, 200 nA at ff).
xmpr1 stack_p stack_p vin vin sg13_hv_pmos w=10u l=0.5u ng=1
xmpr2 gate_p gate_p stack_p vin sg13_hv_pmos w=2.5u l=0.5u ng=1
* 1u/1u, a small gate line, so that the cross feed lifts gate_n within tens of ns
xmnr2 gate_n gate_n stack_n vss sg13_hv_nmos w=1u l=1u ng=1
xmnr1 stack_n stack_n vss vss sg13_hv_nmos w=2u l=2u ng=1

* falling path
* 3 pF, 44.7 um square, top plate on vout
xcf vout sn cap_cmim w=44.7u l=44.7u
* 4u/2u diode sets the rest level of sn and clamps it while vout rises
xmdn sn sn vss vss sg13_hv_nmos w=4u l=2u ng=1
* 2u/0.5u, passes about 10 uA with 0.9 V from gate to source
* Its gate is most of the load on gate_n. The 8u/1u device before it held the cross feed back,
* and a falling edge first dragged gate_n down through its gate-source capacitance.
xmcgn drain_n gate_n sn vss sg13_hv_nmos w=2u l=0.5u ng=1
* gate on vin keeps drain_n below vin - Vt while pg sits at vin in power-down
xmcas pg vin drain_n vss sg13_hv_nmos w=8u l=1u ng=1

* rising path
* 6 pF, 63.2 um square, top plate on vout
xcu vout sp cap_cmim w=63.2u l=63.2u
* 40u/0.5u diode at about a tenth of the pass device's current density at 10 uA, so that sp rests
* about 70 mV above pg and the common-gate device stays saturated at light load
xmdp sp sp vin vin sg13_hv_pmos w=40u l=0.5u ng=4
* 10u/0.5u, passes about 10 uA with 0.85 V from source to gate
xmcgp pg gate_p sp vin sg13_hv_pmos w=10u l=0.5u ng=1

* cross feeds
* Each diode's surge is copied into the other path's stack: a falling vout draws Cu's current
* through xmdp, and xmm raises gate_n with it, so the falling path opens at a smaller droop.
* xmn does the same for gate_p on a rising vout. The two copies close a loop of gain about 0.3
* through the stacks at rest. Wider copies raise that gain quickly, and the rest current with it,
* most at the fast corner.
* 4.8u/0.5u, 0.12 of xmdp
xmm feed_n sp m_src vin sg13_hv_pmos w=4.8u l=0.5u ng=1
* 0.75u/2u, about 0.19 of xmdn
xmn sink_p sn n_src vss sg13_hv_nmos w=0.75u l=2u ng=1

* cross-feed limits
* Each copy passes through a device on the bias, so the loop above cannot hold itself up
* without bias. Without them a vin ramp ahead of vddl let xmdp's charging current open the
* falling path through xmm, pg fell and vout reached 0.25 V.
* 32u/0.5u, 32 times the anchor, about 0.5 uA
xmlim_p m_src anchor_p vin vin sg13_hv_pmos w=32u l=0.5u ng=4
* 4u/2u, one bias unit, 0.5 uA
xmlim_n n_src bias_n vss vss sg13_hv_nmos w=4u l=2u ng=1

* tail coupling
* A falling vout pulls the first stage's tail down through this capacitor. The pair, at 1 uA a
* side, passes the charge to pg through the vref side before the mirror answers, without the
* turn-on droop that the common-gate paths need at 150 nA.
* 10 pF, 81.6 um square, top plate on vout
* With 7 and 8 pF the step just after a wake-up fell 2.9 and 1.2 mV below 1.08 V at the fast
* corner, and 9 pF cleared it by only 0.4 mV.
xct vout ct cap_cmim w=81.6u l=81.6u
* 40u/0.5u switch with its gate on vout, 0.74 to 1.05 kOhm at 1.2 V over the corners
* It opens below about 0.9 V of vout. Connected directly, the capacitor drew the pair's current
* out of pg while vin rose ahead of vddl, and vout reached 0.29 V.
xmsw tail vout ct vss sg13_hv_nmos w=40u l=0.5u ng=4

* wire loads
xwire_pg pg vss cparasitic c=1f
xwire_sn sn vss cparasitic c=2f
xwire_sp sp vss cparasitic c=2f
xwire_drain_n drain_n vss cparasitic c=2f
xwire_anchor_p anchor_p vss cparasitic c=2f
xwire_feed_n feed_n vss cparasitic c=2f
xwire_m_src m_src vss cparasitic c=2f
xwire_n_src n_src vss cparasitic c=2f
xwire_sink_p sink_p vss cparasitic c=2f
xwire_sink_n sink_n vss cparasitic c=2f
xwire_stack_p stack_p vss cparasitic c=2f
xwire_stack_n stack_n vss cparasitic c=2f
xwire_gate_p gate_p vss cparasitic c=2f
xwire_gate_n gate_n vss cparasitic c=2f
xwire_ct ct vss cparasitic c=2f
xwire_tail tail vss cparasitic c=5f
.ends ldo_fast
