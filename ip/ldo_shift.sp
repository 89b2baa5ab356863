* Power-down level shifter

.subckt ldo_shift vin vddl vss pd boost pgup_b en_hv gl_pd boost_hv boost_b vout vddl_low

* pd inverter
* Sized well above its load. The regulator's operating point at ss only converges when pd_b
* and casc_gate hold their levels while ngspice steps gmin, so the set side decides the latch.
* 2u/0.5u, drives the right set device, the boost leg and the release gate
Xn_inv pd_b pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1
* 4u/0.5u, twice the n width to balance the edges at 1.08 V
Xp_inv pd_b pd vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1

* cascode bias
* The PMOS cascode gates must sit about four diode drops below vin, so that pgup_b stays
* within 2.5 V of vin at 3.6 V and still reaches 0 V at 1.8 V. The vddl-fed mirror below sinks
* a few nA at the fast corner and only pA at -20 C. A sink from the bias mirror was tried and
* taken out, because it closed a loop through en_hv that kept the operating point from converging.
* 0.5u/5u each, about 0.5 V per diode at a few nA
Xp_tap1 tap1 tap1 vin vin sg13_hv_pmos w=0.5u l=5u ng=1
Xp_tap2 tap2 tap2 tap1 tap1 sg13_hv_pmos w=0.5u l=5u ng=1
Xp_tap3 tap3 tap3 tap2 tap2 sg13_hv_pmos w=0.5u l=5u ng=1
Xp_tap4 bias_p bias_p tap3 tap3 sg13_hv_pmos w=0.5u l=5u ng=1
* 75 fF, holds bias_p against the cascode gate kicks
* Every MIM capacitor here has its PLUS pin on vin or vss. The kit puts a 55 mOhm resistor
* in series with that pin, and on a high-impedance node it kept the operating point from
* converging.
Xcap_bias vss bias_p cap_cmim w=7u l=7u

* bias sink
* 0.3u/40u each, two diodes from vddl set the sink to 4 nA at the fast corner
Xn_ref_top vddl vddl ref vss sg13_hv_nmos w=0.3u l=40u ng=1
Xn_ref ref ref vss vss sg13_hv_nmos w=0.3u l=40u ng=1
* 0.3u/40u, feeds the reference from vddl_off while vddl is missing
Xn_ref_off vddl_off vddl_off ref vss sg13_hv_nmos w=0.3u l=40u ng=1
* 0.3u/40u, 1:1 mirror that pulls bias_p to 0 V once vin is below four diode drops
Xn_sink bias_p ref vss vss sg13_hv_nmos w=0.3u l=40u ng=1

* vddl loss detector
* 0.5u/1u, passes bias_p to vddl_off only while vddl is low
Xp_off vddl_off vddl tap3 tap3 sg13_hv_pmos w=0.3u l=10u ng=1
* 0.5u/1u, holds vddl_off at 0 V while vddl is up
Xn_off vddl_off vddl vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* NMOS cascode gate
* casc_gate is vddl while vddl is up and follows bias_p through vddl_off while it is missing,
* so that the NMOS cascodes never see the whole vin from gate to drain when vin comes first.
* 4u/0.5u, passes vddl, stiff for the same reason as the pd inverter
Xp_cg_vddl casc_gate vddl_off vddl casc_gate sg13_hv_pmos w=4u l=0.5u ng=1
* 1u/0.5u, passes vddl_off while vddl is low
Xp_cg_off casc_gate vddl vddl_off casc_gate sg13_hv_pmos w=1u l=0.5u ng=1

* latch
* 1u/2u pair, weak enough that the 4u set devices win the write at 1.08 V
Xp_hold_l pgup_b latch_r vin vin sg13_hv_pmos w=1u l=2u ng=1
Xp_hold_r latch_r pgup_b vin vin sg13_hv_pmos w=1u l=2u ng=1
* 8u/0.5u pair, cascodes that stop the low side about a threshold above bias_p
* At 1.8 V and ss bias_p is 0 V and the hold devices get barely a threshold. Wide cascodes
* pull the low side well down there, so the set path wins clearly.
Xp_casc_l casc_l bias_p pgup_b pgup_b sg13_hv_pmos w=8u l=0.5u ng=1
Xp_casc_r casc_r bias_p latch_r latch_r sg13_hv_pmos w=8u l=0.5u ng=1
* 4u/0.5u pair, gate at casc_gate keeps the gate-drain voltage at vin - vddl
Xn_casc_l casc_l casc_gate foot_l vss sg13_hv_nmos w=4u l=0.5u ng=1
Xn_casc_r casc_r casc_gate foot_r vss sg13_hv_nmos w=4u l=0.5u ng=1
* 4u/0.5u pair, write current with only vddl on the gate
Xn_set_l foot_l pd vss vss sg13_hv_nmos w=4u l=0.5u ng=1
Xn_set_r foot_r pd_b vss vss sg13_hv_nmos w=4u l=0.5u ng=1
* 13.5 fF to vin, lifts latch_r first while vin ramps, so the latch powers up in power-down
Xcap_latch vin latch_r cap_cmim w=3u l=3u
* 0.3u/30u pair, keepers from vin at a tenth of the tap stack's current
* At ss, 85 C and 3.6 V the cascode's drain junction leaked more than the off hold device gave
* back, so the low node rested at 0.48 V, 3.1 V below vin, and a pd edge kicked it to 3.38 V.
* The keepers hold it where its cascode conducts, about a threshold above bias_p.
Xp_keep_l pgup_b tap1 vin vin sg13_hv_pmos w=0.3u l=30u ng=1
Xp_keep_r latch_r tap1 vin vin sg13_hv_pmos w=0.3u l=30u ng=1

* en_hv driver
* 2u/0.5u, outside the latch, so sized for the edge into the 10u/1u switch gate
Xp_drv drv_top latch_r vin vin sg13_hv_pmos w=2u l=0.5u ng=1
* 2u/0.5u, cascode on bias_p for the 0 V output
Xp_drv_casc en_hv bias_p drv_top drv_top sg13_hv_pmos w=2u l=0.5u ng=1
* 2u/0.5u, cascode on casc_gate for the vin output
Xn_drv_casc en_hv casc_gate drv_foot vss sg13_hv_nmos w=2u l=0.5u ng=1
* 0.3u/20u, opens the ibias switch from pd slowly, so that en_hv falls after the gate line
* has started down and its edge does not couple the switch node below 0 V
Xn_drv drv_foot pd vss vss sg13_hv_nmos w=0.3u l=20u ng=1
* 54 fF, keeps en_hv below 0.2 V against the ibias switch's drain coupling while vin ramps
Xcap_en vss en_hv cap_cmim w=6u l=6u

* power-down default without vddl
* When vin comes up before vddl, or vddl is lost with pd low, vddl_off follows bias_p and
* these stacks force the latch and en_hv into power-down. They flip an enabled latch only
* with vin above about 3.3 V.
* 4u/0.5u pair, overrides the weak hold device to flip the latch
Xn_dflt_l_casc casc_l bias_p dflt_l vss sg13_hv_nmos w=4u l=0.5u ng=1
Xn_dflt_l dflt_l vddl_off vss vss sg13_hv_nmos w=4u l=0.5u ng=1
* 0.5u/4u pair, only holds en_hv low. Weak, so that when vddl is lost while enabled en_hv falls
* slowly and its edge does not couple the ibias switch node below 0 V.
Xn_dflt_e_casc en_hv bias_p dflt_e vss sg13_hv_nmos w=0.5u l=4u ng=1
Xn_dflt_e dflt_e vddl_off vss vss sg13_hv_nmos w=0.5u l=4u ng=1

* gate-line release
* gl_pd may only fall once en_hv is high. en_q follows en_hv only above bias_p plus a
* threshold, which lies above vin/2 at 3.3 V and 3.6 V, and the follower adds a further
* threshold for the slow corner.
* 0.5u/0.5u, threshold gate on bias_p, well tied to en_hv
Xp_gate_q en_q bias_p en_hv en_hv sg13_hv_pmos w=0.5u l=0.5u ng=1
* 0.5u/0.5u pair, clears en_q in power-down, cascode on casc_gate
Xn_gate_q_casc en_q casc_gate en_q_foot vss sg13_hv_nmos w=0.5u l=0.5u ng=1
Xn_gate_q_clr en_q_foot pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
* 1u/0.5u pair, clears en_q as soon as vddl is lost, so that the follower below never sees en_q
* at vin with its drain (vddl) at 0 V. The cascode's gate is bias_p, which holds while vddl falls.
* casc_gate falls with vddl, and tap3 sags once Xp_off draws on it.
Xn_q_off_casc en_q bias_p q_off vss sg13_hv_nmos w=1u l=0.5u ng=1
Xn_q_off q_off vddl_low vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* 0.5u/2u, follower from en_q into the vddl domain
Xn_sense vddl en_q sense vss sg13_hv_nmos w=0.5u l=2u ng=1
* 0.3u/2u, weak clear so the follower never sees a large gate-source voltage
Xn_sense_clr sense pd vss vss sg13_hv_nmos w=0.3u l=2u ng=1
* 24 fF, adds a few ns of delay to the release
Xcap_sense vss sense cap_cmim w=4u l=4u
* 0.3u/1u, lifts sense to the full vddl once gl_pd is low
Xp_sense_keep sense gl_pd vddl vddl sg13_hv_pmos w=0.3u l=1u ng=1
* 0.5u/0.5u each, NAND of pd_b and sense drives the 1u/1u gate-line pull-down
Xp_nand_a gl_pd pd_b vddl vddl sg13_hv_pmos w=0.5u l=0.5u ng=1
Xp_nand_b gl_pd sense vddl vddl sg13_hv_pmos w=0.5u l=0.5u ng=1
Xn_nand_a gl_pd sense nand_mid vss sg13_hv_nmos w=0.5u l=0.5u ng=1
Xn_nand_b nand_mid pd_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* fast vddl-loss detector, in the vout domain
* vddl_low is vout while vddl is below a threshold and 0 V while vddl is up. vout holds about
* 1.2 V through a short loss of vddl, since the regulator runs from vin, so vddl_low rises as
* vddl falls, where vddl_off waits for the slow bias_p stack. It clears en_q above and resets
* the sequencer through ldo_por.
* 2u/0.5u against 0.3u/10u, ratioed so that vddl_low rises while vddl is still 0.47 V at ss,
* -20 C, where the hv PMOS threshold is highest. Equal 0.3u/2u devices tripped at 0.3 V and left
* the follower 3.33 V from gate to drain at 3.6 V.
Xp_det vddl_low vddl vout vout sg13_hv_pmos w=2u l=0.5u ng=1
Xn_det vddl_low vddl vss vss sg13_hv_nmos w=0.3u l=10u ng=1

* boost inverter
* 1u/0.5u, drives the 4u/0.5u bypass PMOS gate and the boost_hv clear
Xn_boost_inv boost_b boost vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* 2u/0.5u, twice the n width
Xp_boost_inv boost_b boost vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1
* 54 fF to vin, lifts boost_b while vin ramps before vddl. With boost_b at 0 V the bypass
* PMOS would tie x to vout, CC would hold the pass gate down, and vout would rise.
Xcap_boost_b vin boost_b cap_cmim w=6u l=6u

* boost_hv reference leg, on only while boost is high and pd low
* The long device sets the current and keeps vin off the switches. Its gate stays put, so its
* channel charge never kicks the small nodes between the switches.
* 0.5u/20u, 0.17 to 0.62 uA with vddl on its gate (0.37 uA at tt)
Xn_boost_casc boost_ref casc_gate boost_mid vss sg13_hv_nmos w=0.5u l=20u ng=1
* 1u/0.5u, opens the leg in power-down, when boost is high too
Xn_boost_en boost_mid pd_b boost_foot vss sg13_hv_nmos w=1u l=0.5u ng=1
* 1u/0.5u, switches the leg with boost
Xn_boost_on boost_foot boost vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* 2u/2u pair, 1:1 mirror from vin, 0.74 uA in both legs at tt
Xp_boost_ref boost_ref boost_ref vin vin sg13_hv_pmos w=2u l=2u ng=1
Xp_boost_out boost_top boost_ref vin vin sg13_hv_pmos w=2u l=2u ng=1
* 1u/0.5u, cascode on bias_p, so the mirror output never sees vin from gate to drain
Xp_boost_casc boost_hv bias_p boost_top boost_top sg13_hv_pmos w=1u l=0.5u ng=1

* boost_hv clamp
* Three diodes hold boost_hv at 2.1 to 2.4 V, so that the bypass NMOS sees less than 3.3 V
* while vout is still at 0 V and vin is 3.6 V. At 1.8 V boost_hv follows vin.
* 2u/1u each, wide enough that the body effect of the upper two leaves the clamp near 2.2 V
Xn_clamp_1 boost_hv boost_hv clamp_1 vss sg13_hv_nmos w=2u l=1u ng=1
Xn_clamp_2 clamp_1 clamp_1 clamp_2 vss sg13_hv_nmos w=2u l=1u ng=1
Xn_clamp_3 clamp_2 clamp_2 vss vss sg13_hv_nmos w=2u l=1u ng=1

* boost_hv pull-down, while boost is low and in power-down
* 0.5u/0.5u pair, gates at vddl level, drains at most at the clamp level
Xn_boost_clr boost_hv boost_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
Xn_boost_pd boost_hv pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* wire loads
Xwire_vin vin vss cparasitic c=2f
Xwire_vddl vddl vss cparasitic c=2f
Xwire_pd pd vss cparasitic c=2f
Xwire_pd_b pd_b vss cparasitic c=2f
Xwire_pgup_b pgup_b vss cparasitic c=2f
Xwire_en_hv en_hv vss cparasitic c=2f
Xwire_gl_pd gl_pd vss cparasitic c=2f
Xwire_tap1 tap1 vss cparasitic c=2f
Xwire_tap2 tap2 vss cparasitic c=2f
Xwire_tap3 tap3 vss cparasitic c=2f
Xwire_bias_p bias_p vss cparasitic c=2f
Xwire_ref ref vss cparasitic c=2f
Xwire_vddl_off vddl_off vss cparasitic c=2f
Xwire_latch_r latch_r vss cparasitic c=2f
Xwire_casc_r casc_r vss cparasitic c=2f
Xwire_foot_l foot_l vss cparasitic c=2f
Xwire_foot_r foot_r vss cparasitic c=2f
Xwire_casc_l casc_l vss cparasitic c=2f
Xwire_drv_top drv_top vss cparasitic c=2f
Xwire_drv_foot drv_foot vss cparasitic c=2f
Xwire_dflt_l dflt_l vss cparasitic c=2f
Xwire_dflt_e dflt_e vss cparasitic c=2f
Xwire_en_q en_q vss cparasitic c=2f
Xwire_en_q_foot en_q_foot vss cparasitic c=2f
Xwire_sense sense vss cparasitic c=2f
Xwire_nand_mid nand_mid vss cparasitic c=2f
Xwire_casc_gate casc_gate vss cparasitic c=2f
Xwire_boost boost vss cparasitic c=2f
Xwire_boost_b boost_b vss cparasitic c=2f
Xwire_boost_hv boost_hv vss cparasitic c=2f
Xwire_boost_foot boost_foot vss cparasitic c=2f
Xwire_boost_mid boost_mid vss cparasitic c=2f
Xwire_boost_ref boost_ref vss cparasitic c=2f
Xwire_boost_top boost_top vss cparasitic c=2f
Xwire_clamp_1 clamp_1 vss cparasitic c=2f
Xwire_clamp_2 clamp_2 vss cparasitic c=2f
Xwire_q_off q_off vss cparasitic c=2f
Xwire_vddl_low vddl_low vss cparasitic c=2f

.ends ldo_shift
