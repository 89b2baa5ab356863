* ldo_por power-on reset of the sequencer in the vddl domain

* seq_reset is high while gl_pd is high (power-down, and until the shifter has enabled the bias)
* and for about 1 us after vddl returns from a loss that the shifter's vddl_low detector saw.
* vddl_low is vout while vddl is missing, so the timing capacitor is cleared from the vout
* domain and recharges from vddl once vddl is back.

.subckt ldo_por vddl vss gl_pd vddl_low seq_reset

* timing
* 0.3u/20u, always on, charges the capacitor in about 1 us from vddl
Xp_rc por_rc vss vddl vddl sg13_hv_pmos w=0.3u l=20u ng=1
* 120 fF, the reset time with the device above
Xcap_por vss por_rc cap_cmim w=9u l=9u
* 1u/0.5u, empties the capacitor while vddl is missing
Xn_clr por_rc vddl_low vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* por is high while the capacitor is low
* 0.5u/0.5u, 1u/0.5u, inverter at the vddl level
Xn_por por por_rc vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
Xp_por por por_rc vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1

* seq_reset = gl_pd or por
* 0.5u/0.5u each, NOR with the PMOS at twice the width
Xp_nor_a nor_mid gl_pd vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1
Xp_nor_b reset_b por nor_mid vddl sg13_hv_pmos w=1u l=0.5u ng=1
Xn_nor_a reset_b gl_pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
Xn_nor_b reset_b por vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
* 0.5u/0.5u, 1u/0.5u, drives the sequencer's reset pin
Xn_out seq_reset reset_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
Xp_out seq_reset reset_b vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1

* wire loads
Xwire_por_rc por_rc vss cparasitic c=2f
Xwire_por por vss cparasitic c=2f
Xwire_nor_mid nor_mid vss cparasitic c=2f
Xwire_reset_b reset_b vss cparasitic c=2f
Xwire_seq_reset seq_reset vss cparasitic c=2f
.ends ldo_por
