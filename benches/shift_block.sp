shift_block: ldo_shift levels, delays, release order, static current and oxide stress

.param vdd=3.3 vddl=1.2

* supplies, the shifter fed through its own ammeters
Vvin vin 0 {vdd}
Vvddl vddl 0 {vddl}
Vvss vss 0 0
Vdut_vin vin vin_dut 0
Vdut_vddl vddl vddl_dut 0

* pd high from the start, low from 2 us, high again from 6 us
Vpd pd_src vss PULSE({vddl} 0 2u 5n 5n 4u 20u)
Rpd pd_src pd 1k

* boost high in power-down and through wake-up, low from 4 us, high again with pd
Vboost boost_src vss PWL(0 {vddl} 4u {vddl} 4.005u 0 6u 0 6.005u {vddl})
Rboost boost_src boost 1k

Xdut vin_dut vddl_dut vss pd boost pgup_b en_hv gl_pd boost_hv boost_b vout vddl_low ldo_shift

* pg pull-up, its drain held by an error amplifier stand-in
Xpg_up pg pgup_b vin vin sg13_hv_pmos w=2u l=0.5u ng=1
Rpg pg ea_out 1meg
Vea ea_out vss {vdd/2}

* bias block with its ibias switch and gate-line pull-down
* ibias comes through a resistor sized for about 1 uA, with 1 pF of pad and route. A current
* source with a compliance knee leaves the open pin without a DC solution at -20 C.
Rib vin ibias {(vdd-0.6)/1u}
Cpin ibias vss 1p
Xbias vin vss ibias en_hv gl_pd boost tail rsink bias_n ldo_bias
Vmirror_load mirror_load vss 1.2
Rtail mirror_load tail 100k
Rrsink mirror_load rsink 100k

* MRC bypass gate with vout still at 0 V
Xbypass_n x boost_hv vout vss sg13_hv_nmos w=4u l=0.5u ng=1
Xbypass_p x boost_b vout vout sg13_hv_pmos w=4u l=0.5u ng=1
Vvout vout_src vss 0
Rvout vout_src vout 1k
Xwire_x x vss cparasitic c=10f

.control
set num_threads=1
tran 1n 12u
write stress.raw

* thresholds from the supplies
let vin_v = v(vin)[0]
let vddl_v = v(vddl)[0]
let vin_half = vin_v/2
let vddl_half = vddl_v/2
let pull_on = vin_v - 1.0
let pull_off = vin_v - 0.5

* levels
* pgup_b creeps down for microseconds after entering power-down, so the settled
* power-down levels are taken before the first edge and pgup_b once more at the end.
meas tran lvl_pgup_b_pd find v(pgup_b) at=1.9u
meas tran lvl_pgup_b_after find v(pgup_b) at=11.9u
meas tran lvl_pgup_b_en find v(pgup_b) at=5.9u
meas tran lvl_en_hv_pd find v(en_hv) at=1.9u
meas tran lvl_en_hv_en find v(en_hv) at=5.9u
meas tran lvl_gl_pd_pd find v(gl_pd) at=1.9u
meas tran lvl_gl_pd_en find v(gl_pd) at=5.9u
meas tran lvl_bias_p_pd find v(xdut.bias_p) at=1.9u
meas tran lvl_bias_p_en find v(xdut.bias_p) at=5.9u
meas tran lvl_bias_p_after find v(xdut.bias_p) at=11.9u
meas tran lvl_boost_hv_on find v(boost_hv) at=3.9u
meas tran lvl_boost_hv_off find v(boost_hv) at=5.9u
meas tran lvl_boost_hv_pd find v(boost_hv) at=11.9u
meas tran lvl_boost_b_on find v(boost_b) at=3.9u
meas tran lvl_boost_b_off find v(boost_b) at=5.9u
let pgup_b_pd_v = lvl_pgup_b_pd
let pgup_b_en_v = lvl_pgup_b_en
let en_hv_pd_v = lvl_en_hv_pd
let en_hv_en_v = lvl_en_hv_en
let gl_pd_pd_v = lvl_gl_pd_pd
let gl_pd_en_v = lvl_gl_pd_en
let pgup_b_drop_pd_v = vin_v - lvl_pgup_b_pd
let pgup_b_drop_after_v = vin_v - lvl_pgup_b_after
let pgup_b_drop_en_v = vin_v - lvl_pgup_b_en
let en_hv_drop_en_v = vin_v - lvl_en_hv_en
let gl_pd_drop_pd_v = vddl_v - lvl_gl_pd_pd
let bias_p_drop_pd_v = vin_v - lvl_bias_p_pd
let bias_p_drop_en_v = vin_v - lvl_bias_p_en
let bias_p_drop_after_v = vin_v - lvl_bias_p_after
let boost_hv_on_v = lvl_boost_hv_on
let boost_hv_off_v = lvl_boost_hv_off
let boost_hv_pd_v = lvl_boost_hv_pd
let boost_b_on_v = lvl_boost_b_on
let boost_b_off_v = lvl_boost_b_off

* delays from the pd edges
* pgup_b is timed to vin - 1.0 V falling, where the pull-up is on, and to vin - 0.5 V
* rising, where it is off.
meas tran t_pd_fall when v(pd)=$&vddl_half fall=1
meas tran t_pd_rise when v(pd)=$&vddl_half rise=1
meas tran t_pgup_b_rise when v(pgup_b)=$&pull_off rise=1 from=2u
meas tran t_en_hv_rise when v(en_hv)=$&vin_half rise=1 from=2u
meas tran t_gl_pd_fall when v(gl_pd)=$&vddl_half fall=1 from=2u
meas tran t_pgup_b_fall when v(pgup_b)=$&pull_on fall=1 from=6u
meas tran t_en_hv_fall when v(en_hv)=$&vin_half fall=1 from=6u
meas tran t_gl_pd_rise when v(gl_pd)=$&vddl_half rise=1 from=6u
meas tran lvl_en_hv_release find v(en_hv) when v(gl_pd)=$&vddl_half fall=1 from=2u
let pgup_b_rise_ns = (t_pgup_b_rise - t_pd_fall)*1e9
let en_hv_rise_ns = (t_en_hv_rise - t_pd_fall)*1e9
let gl_pd_fall_ns = (t_gl_pd_fall - t_pd_fall)*1e9
let pgup_b_fall_ns = (t_pgup_b_fall - t_pd_rise)*1e9
let en_hv_fall_ns = (t_en_hv_fall - t_pd_rise)*1e9
let gl_pd_rise_ns = (t_gl_pd_rise - t_pd_rise)*1e9
let order_margin_ns = (t_gl_pd_fall - t_en_hv_rise)*1e9
let en_hv_at_release_v = lvl_en_hv_release

* boost_hv edges, to 90 % of its level after pd falls and to 10 % after boost falls
let boost_hv_high = 0.9*lvl_boost_hv_on
let boost_hv_low = 0.1*lvl_boost_hv_on
meas tran t_boost_fall when v(boost)=$&vddl_half fall=1
meas tran t_boost_hv_rise when v(boost_hv)=$&boost_hv_high rise=1 from=2u
meas tran t_boost_hv_fall when v(boost_hv)=$&boost_hv_low fall=1 from=4u
let boost_hv_rise_ns = (t_boost_hv_rise - t_pd_fall)*1e9
let boost_hv_fall_ns = (t_boost_hv_fall - t_boost_fall)*1e9

* static supply currents, as magnitudes
meas tran i_vin_pd avg i(Vdut_vin) from=11.5u to=11.9u
meas tran i_vin_en avg i(Vdut_vin) from=5.5u to=5.9u
meas tran i_vin_boost avg i(Vdut_vin) from=3.5u to=3.9u
meas tran i_vddl_pd avg i(Vdut_vddl) from=11.5u to=11.9u
meas tran i_vddl_en avg i(Vdut_vddl) from=5.5u to=5.9u
let ivin_pd_na = abs(i_vin_pd)*1e9
let ivin_en_na = abs(i_vin_en)*1e9
let ivin_boost_na = abs(i_vin_boost)*1e9
let ivddl_pd_na = abs(i_vddl_pd)*1e9
let ivddl_en_na = abs(i_vddl_en)*1e9

* figures
print pgup_b_pd_v pgup_b_en_v en_hv_pd_v en_hv_en_v gl_pd_pd_v gl_pd_en_v
print pgup_b_drop_pd_v pgup_b_drop_after_v pgup_b_drop_en_v en_hv_drop_en_v gl_pd_drop_pd_v
print bias_p_drop_pd_v bias_p_drop_en_v bias_p_drop_after_v
print boost_hv_on_v boost_hv_off_v boost_hv_pd_v boost_b_on_v boost_b_off_v
print pgup_b_rise_ns en_hv_rise_ns gl_pd_fall_ns pgup_b_fall_ns en_hv_fall_ns gl_pd_rise_ns
print order_margin_ns en_hv_at_release_v boost_hv_rise_ns boost_hv_fall_ns
print ivin_pd_na ivin_en_na ivin_boost_na ivddl_pd_na ivddl_en_na
.endc
.end
