Design review
=============

The plan was reviewed before the first cut, its cases were worked again from a second reading, and the
plan was reviewed twice more as it changed during the first cut, each time by reviewers who had no part
in it and read only the specification and the plan. They worked concrete cases at the worst corner and
reported faults that they could show. The table keeps each finding, what was done about it, and the
test or run that covers it. Rows are the project's [[spec]] rows in signoff/nitidrail.toml unless they
name a locked row.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Gate oxides above the 3.3 V rating at vin = 3.6 V (shifter outputs swinging 0 to vin onto NMOS
       switches, the pg pull-up and the shifter's own PMOS)
     - serious
     - Ground-side NMOS switches are driven at vddl level, the shifter clamps its PMOS gates at
       vin - 2.5 V or above, and its full-swing output is cascoded. The pass device's 3.6 V from gate to
       drain in power-down is the specification's own condition and is printed apart.
     - rows wakeup_oxide_vgs, wakeup_oxide_vgd, powerdown_oxide_vgs, powerdown_oxide_vgd,
       vin_first_oxide_vgs, vin_first_oxide_vgd (every MOS, from benches/oxide_stress.py)
   * - Boost by four left the boosted loop near 45 degrees at 10 uA
     - serious
     - Boost doubles the tail only.
     - row phase_margin_boost (loop bench with boost high at 10 and 100 uA)
   * - A weak-inversion MRC cannot carry the tail current, and MRC is off early in wake-up, so vout
       overshoots
     - serious
     - MRC and its replica run in strong inversion (overdrive about 0.39 V, see the design notes), which
       gives a 5 uA limit above the 4 uA boosted tail. The wake-up peak is printed and held to 1.32 V.
     - rows comp_current_limit and wakeup_peak
   * - MRC's n-well on vin raised its threshold and RC eightfold across the input range
     - minor
     - One n-well on vout for MRC and the replica.
     - comp_block at vin 1.8 and 3.6 V (row comp_current_limit, rc_kohm printed)
   * - gm1 was optimistic, and the tail node fell to 0.17 V at the slow, cold corner
     - minor
     - Pair of W/L 25 (50/2 um).
     - row ea_tail_headroom (ea_block prints gm1_us and tail_v)
   * - The output error budget understated the divider and compared offsets at the wrong node
     - minor
     - rhigh units 1 um wide, about 200 kOhm each.
     - locked row vout_accuracy_mismatch
   * - A single 10 pF cap_cmim breaks MIM.g
     - minor
     - CC as two 5 pF devices and the 50 pF load as eight 6.25 pF devices.
     - DRC of the drawn ldo_core, not built yet (listed in signoff/pending)
   * - The powerdown bench drove boost low, which never happens in power-down
     - minor
     - The powerdown bench runs the whole circuit with the sequencer.
     - locked row pd_current
   * - The ibias switch sat at threshold at 1.8 V and dumped the pin's charge on release
     - minor
     - Switch W/L of 10, and the gate-line pull-down is released only after en_hv has risen.
     - wakeup prints ibias_pin_v at every corner, shift_block prints the order of en_hv and gl_pd
   * - The ideal 100 uA sink pulled vout below ground at the start of wake-up
     - minor
     - Every load tapers to zero below 0.3 V.
     - every bench with a load

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - vin rises to 3.6 V before vddl at first power-on. With pd and vddl at 0 V the shifter state is
       undefined, and if it settles enabled the pass device turns on with nothing controlling it
     - serious
     - The shifter settles in the power-down state whenever both its inputs are low, so the pg pull-up
       is on and ibias is open. gl_pd and the vout discharge are off, since vddl is absent.
     - row vin_first_off (vin ramps in 10 us with vddl, pd and clk at 0 V)
   * - The ibias switch and the shifter's full-swing output see 3.5 to 3.6 V from gate to drain in
       power-down, and the benches printed only gate-source voltages
     - serious
     - The ibias switch is two NMOS in series with the upper gate on vin. The shifter's full-swing output
       is cascoded. benches/oxide_stress.py prints the largest \|VGS\| and \|VGD\| of every MOS.
     - the six oxide rows above and shift_block

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Early in wake-up at the slow corner the NMOS bypass of MRC stops conducting near vout = 0.3 V,
       while MRC carries the Miller current only above about 1.0 V, so CC hangs from a fixed node, the
       pass gate slams and vout peaks at 1.465 V
     - serious
     - The bypass becomes a transmission gate while boost is high: an NMOS whose gate is clamped at
       about min(vin, 2.2 V) and a PMOS whose gate is at 0 V, later with about 20 kOhm in series (see
       the review of the final plan). The peak is 1.2009 V at worst.
     - rows wakeup_peak and phase_margin_boost
   * - Nothing resets the sequencer at first power-on if vddl rises while pd stays low, so ready can be
       high while vout is 0 V
     - serious
     - Not fixed in this cut. The port table requires pd high while vddl ramps. A power-on reset from
       the vin domain is listed as open.
     - signoff/pending (power_on_reset)
   * - With vddl at 0 V the shifter cannot hold gl_pd at vddl, and the vout discharge is off, so the
       plan's table could not be met with both inputs low
     - minor
     - The plan now states the state with both inputs low: pgup_b low (pg pull-up on) and en_hv low,
       while gl_pd and the discharge are off. A 54 fF capacitor on en_hv and 13.5 fF from the latch to
       vin set the power-up state. Ramps of 1, 10 and 100 us were run on the shifter alone; 1 ms was
       not run.
     - row vin_first_off and the vin_first oxide rows (10 us ramp)
   * - PSRR at 100 kHz is 10 to 12 dB against the 25 dB stretch goal, since the loop crosses over at
       280 to 420 kHz
     - minor
     - Left unmet: reaching it needs about 4.5 times gm1 or a pass-gate coupling to vin of about ten
       times CC, both outside the quiescent budget or the area (see the design notes).
     - stretch row psrr_100k, printed at every corner

Review of the final plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - With boost held high at 10 uA, slow corner and vin 3.6 V, the boosted loop has 44.3 degrees,
       because the NMOS half of the bypass conducts at vout = 1.2 V and shorts MRC. A missing clock leaves
       the loop in this state
     - serious
     - About 20 kOhm of rhigh in series with the transmission gate keeps about 10 kOhm of nulling
       resistance: 64.7 degrees in that case, wake-up unchanged.
     - row phase_margin_boost (60.3 degrees worst over the corners)
   * - vin rises before vddl at the slow corner and vin 3.6 V: the cascode bias lags the ramp, the NMOS
       cascode gate floats and one cascode sees 3.40 V from gate to drain
     - serious
     - The vddl-loss detector is fed from the third stack diode, which follows the ramp, through a
       0.3/10 um device: 3.22 V in that case.
     - vin_first rows at the three corners, and a run at slow with vdd=3.6 (3.22 V)
   * - vddl drops for 2 us while enabled at vin of 3 V or more: the shifter falls to power-down, and on
       the return of vddl the regulator restarts without boost because nothing resets the sequencer,
       so vout peaks at 1.72 V
     - serious
     - The sequencer is now reset by gl_pd, which brings the fast corner to 1.20 V. At typical the latch
       re-enables before vddl passes the logic threshold, so no reset is seen and the peak is 1.67 V. A
       reset in the vddl domain is open.
     - rows vddl_dip_peak and vddl_dip_recovery, signoff/pending
   * - While vddl falls, the shifter's xn_sense sees 3.55 V for 0.28 us, since its gate en_q stays at vin
     - minor
     - Not fixed yet. en_q must be cleared from the vddl-loss detector or limited to about
       vddl + 2.5 V.
     - rows vddl_dip_oxide_vgs and vddl_dip_oxide_vgd, signoff/pending
   * - The plan gave boost_hv as 2.1 to 2.4 V and bias_p as about vin - 2.1 V, where the slow corner at
       3.6 V gives 2.54 V and vin - 2.4 to vin - 2.95 V
     - minor
     - The plan now gives 2.1 to 2.6 V and vin - 2.1 to vin - 2.9 V. The oxide stays at or below 2.54 V
       on the bypass NMOS.
     - shift_block and wakeup oxide rows

Review of the first cut
-----------------------

These cases were raised in a review of the first cut, which met every locked row at the three corners
on the schematic, and the last one came from the crossing corners. They concern what the three corners
and the one typical mismatch run could not show. Each is covered by the whole sign-off run with the
drawn core, or by the crossing corners.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The shifter latch powers up in power-down while vin rises first only because 13.5 fF to vin lifts
       latch_r first. In silicon its mismatch decides too, and the capacitor may not outweigh it
     - serious
     - Run over mismatch. Every one of 20 samples at typical powers up in power-down, with vout at
       0.067 V at most in the last whole run.
     - row vin_first_off_mismatch (20 samples)
   * - RC rests on the match of MRC's ten units to the replica, and only the typical corner without
       mismatch was shown, so a mismatched pair of devices might move the nulling zero off the output pole
     - minor
     - Run over mismatch at 10 uA, where the output pole is lowest, with boost low and high. The worst
       margins are 82.3 and 61.1 degrees on the extracted core in the last whole run.
     - rows phase_margin_mismatch and phase_margin_boost_mismatch (20 samples each)
   * - The regulation sweep reached its operating point through ngspice's transient fallback in 3 of 40
       mismatch samples, which can leave a latch or a switch node floating
     - minor
     - The samples were examined one at a time and no floating node was found (see the design notes). The
       fallback stays in the samples that need it (4 of 40 in the last whole run), and a slow load ramp
       that solves no regulating operating point agrees with them to about 2 uV.
     - bench regulation_transient, row vout_accuracy_transient (20 samples at vin 1.8 and 3.6 V)
   * - The design notes called psrr_100k out of reach within the quiescent limit. That holds for a tail
       fixed at 2 uA with 100 uA of load, and not for a tail that grows with the load
     - minor
     - The claim is now stated for the fixed tail. A load-adaptive bias is later work of the
       specification, and the stretch row stays unmet at 11.0 dB.
     - stretch row psrr_100k, signoff/pending
   * - At slow transistors, 85 C and vin 3.6 V the shifter's low latch node rests on junction leakage at
       0.48 V, and a pd edge puts 3.38 V across the hold device and 3.36 V across the pg pull-up
     - serious
     - Two 0.3/30 um keepers from vin hold the low node where its cascode conducts: 3.14 V and 3.02 V.
     - rows shift_oxide_vgs_hot, shift_oxide_vgd_hot, wakeup_oxide_vgs_hot and wakeup_oxide_vgd_hot,
       and benches/crossings_results.md

Review of the changed plan
--------------------------

The plan as changed by this work (the shifter's keepers, the drawn core and the bench list) was
reviewed by a reviewer who had no part in it and read only the specification and doc/architecture.rst.
The reviewer worked the cases by hand and with small ngspice decks of its own on the kit's models.
No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The input pair in the order ABBAABBAAB is not common-centroid. Its centroids lie 0.48 um apart at
       the 2.38 um gate pitch, not 0.24 um as the plan said, and the drain orientation is unbalanced.
       Five units a side can never be common-centroid
     - minor
     - Fixed. Each side is now four 12.5/2 um units (50 um, as before) in the order ABBAABBA between
       two dummies, so both centroids lie at the row's middle and each side has two drains facing each
       way. Runs of the changed core: LVS of ldo_core matched 44 devices and 11 ports, DRC clean,
       core_phase_margin 82.07 degrees worst (slow, 10 uA, extracted), row ea_tail_headroom 0.286 V at
       slow on the schematic (signoff sim ea_block)
     - LVS of ldo_core, row core_phase_margin, row vout_accuracy_mismatch
   * - The area 12,934 um2 does not equal 137.5 by 94.1 um
     - minor
     - The width and height are rounded. The area is the figure that signoff measures on the GDS, and
       the plan now says so.
     - figure ldo_core.area_um2 of signoff/ldo_core.toml
   * - The layout table leaves out the bypass NMOS and the 20 kOhm of rhigh in series with the
       transmission gate, so their LU.b distance cannot be judged from the plan
     - minor
     - Both are drawn at the right end of the NMOS band, between its substrate ties, and the plan's
       table now lists them.
     - LVS of ldo_core, tests/test_kit_rules.py on the core's GDS (LU.b)
   * - The keepers' 30 um length lies outside the model's stated length range
     - minor
     - No change. The reviewer's runs of one 0.3/30 um device against three 0.3/10 um in series agreed
       within 3 to 5 % at tt 27 C, ss -20 C and ff 85 C, and the shifter already uses longer devices.
     - rows shift_oxide_vgs_hot and shift_powerdown_current
   * - With vddl at 0 V the latch's power-down default must outweigh both keepers, at picoamperes, and
       the 10 us vin_first ramp may be too short to show which side wins
     - minor
     - No change. The default comes from the 4/0.5 um default stack, whose gate follows bias_p, and
       each keeper carries at most about 2.4 nA (the reviewer's figure). vin_first keeps vout at
       0.056 V at most at the three corners, 0.067 V over 20 samples and 0.080 V at the eight crossing
       corners (slow transistors with fast passives), with the keepers in place. A start from the wrong latch state with vddl at 0 V was not run.
     - rows vin_first_off and vin_first_off_mismatch, benches/crossings_results.md
   * - The bench table lists no bench for the model's agreement, the sequencer's own bench, its reset
       test or its flow
     - minor
     - These are not built yet and stand in signoff/pending. The plan now says so.
     - signoff/pending

Review of the power-on reset
----------------------------

The plan as changed for the loss of vddl (the vddl_low detector in the shifter, ldo_por, the weaker
gate-line pull-down, the slower en_hv driver and default stack, and the pd_glitch bench) was reviewed
by a reviewer who had no part in it and read only the specification and doc/architecture.rst. The
reviewer worked the cases by hand and with small ngspice decks of its own on the kit's models, with
sizes assumed where the plan gave none. No serious fault was found. The last row was found by the
pd_glitch bench itself, before the review.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A loss of vddl while vout is still below about 0.7 to 0.9 V (the first 2 us of a wake-up) gives
       no reset, because vddl_low can rise only to vout and cannot empty the capacitor of ldo_por.
       The reviewer's decks left 0.52 to 0.81 V on it (ss, -20 C)
     - minor
     - Not fixed. Every node that could empty the capacitor without vout is either near 0 V at vin of
       1.8 V (the bias_p stack) or would put more than 3.3 V on a gate (vin). The datasheet asks you
       to hold pd high while vddl comes back after a loss early in a wake-up.
     - not run; the datasheet's operating conditions
   * - The en_q clear depended on the corner. Its cascode's gate (bias_p, then tap3) gave 0.38 uA at
       ss, -20 C and 3.6 V, and the clear came late there
     - minor
     - The clear is needed only above 3.3 V of vin, where the follower would otherwise see more than
       the oxide rating. At ss, -20 C and 3.6 V it first left 3.33 V on the follower, because the
       detector tripped only once vddl was at 0.3 V and tap3 sagged while Xp_off drew on it. The
       detector is now ratioed (2/0.5 um against 0.3/10 um) and trips at vddl 0.47 V (ss, -20 C) and
       0.70 V (ff, 85 C), and the cascode's gate is bias_p. The follower sees 3.14 V at ss, -20 C,
       3.6 V and 3.27 V at the fast corner. Whether the latch then falls to power-down is the
       shifter's behaviour from before (at vin of 3 V or more); both outcomes restart with boost.
     - rows vddl_dip_oxide_vgs and vddl_dip_oxide_vgd at the three corners, and vddl_dip at
       slow_cold_high_supply (signoff sim benches/crossings.toml vddl_dip, extracted core)
   * - por is a timed reset, so after a slow return of vddl (0.1 to 1 ms) it ends while vddl is still
       0.5 to 0.9 V
     - minor
     - Not fixed. When vout was held the restart needs nothing from the reset, and when the latch
       fell to power-down gl_pd holds the sequencer in reset until the bias is back. The datasheet
       asks for vddl to return within 10 us, or for pd to be held high until it has.
     - not run; the datasheet's operating conditions
   * - The bench list ran only a 2 us pd glitch, about the time en_hv now takes to fall at ss, -20 C
     - minor
     - pd_glitch now runs a 2 us and a 0.2 us glitch. A short or slow return of vddl, a loss in
       power-down, and vddl arriving after vin were not added.
     - rows pd_glitch_boost, pd_glitch_peak, pd_glitch_ready (glitch 2u and 0.2u)
   * - Entry into power-down from a running regulator put 3.74 V on xmca of ldo_bias (fast): gl_pd took
       the gate line down first and en_hv's fall coupled the switch's middle node below 0 V
     - serious
     - The gate-line pull-down is 0.3/40 um, weaker than the pin current, and en_hv's driver from pd
       0.3/20 um, so en_hv falls after the line has started down.
     - rows pd_glitch_oxide_vgs and pd_glitch_oxide_vgd

Review of the fast load edges
-----------------------------

The plan for fast load edges (the Third plan's load step: the sense device, ldo_adapt and the fast path
for a falling vout) came with seven findings of an earlier review, listed first. The changed plan as
built here, with the fast paths in a block of their own (ldo_fast) beside ldo_core rather than in
ldo_comp, was then reviewed by a reviewer who had no part in it and read only the specification and
that plan. The reviewer worked cases by hand at the worst corner with small ngspice decks of its own on
the kit's models. Its five findings follow the first seven.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A tail that grows with the load while RC stays fixed takes the loop above the nulling zero: beta
       gm1 RC about 3.4 and about 10 degrees at 500 uA
     - serious
     - ldo_adapt feeds the replica sink as well as the tail, and the tail has a ceiling. The planted
       fault adapt_replica_on_tail (replica leg on the tail) is caught by phase_margin in the whole
       run. Before the tail coupling was added it took the margin at 500 uA to -14 to 16 degrees over
       20 samples (signoff sim loop, typical, iload 500u).
     - rows phase_margin, phase_margin_mid, phase_margin_full_mismatch, phase_margin_boost,
       phase_margin_domain; beta_gm1_rc printed by the loop bench; fault adapt_replica_on_tail
   * - Slew currents above MRC's 6 uA saturation take CC out of the loop while pg falls
     - serious
     - Partly followed. The fast paths pull pg through ldo_fast at about 6 uA each, and most of the
       falling response comes from 7 pF into the first stage's tail, which moves pg through the pair
       without passing MRC. The MRC bypass is not closed while they fire, since ldo_comp is unchanged.
       x stays above -0.35 V at 100 ns edges; at 10 ns (stretch) it reached -0.37 V at fast.
     - rows fast_load_x_margin and fast_load_settle
   * - The sense device sees the whole input on its oxide in power-down
     - serious
     - The sense drain leaves through a PMOS cascode and a PMOS guard whose gate is pd, an NMOS keeper
       on pg holds the sense drain near pg in power-down, and every new stack has an NMOS with its gate
       on vin below it. The pass device stays the only exemption.
     - rows powerdown_oxide_vgs, powerdown_oxide_vgd, wakeup_oxide_*, vin_first_oxide_*,
       vddl_dip_oxide_*, pd_glitch_oxide_* and the _hot rows
   * - The quiescent and efficiency budgets did not add up
     - serious
     - Nothing is added below about 20 uA of load (an offset leg on bias_n), the sense device is 1 um,
       and the tail grows by about 2 % of the load up to 11.5 to 11.9 uA. Quiescent current 4.74 uA at
       typical; beyond the load 6.88 and 16.59 uA at 100 and 500 uA (whole run).
     - rows iq, iq_stretch, adapt_idle, adapt_ceiling, supply_overhead_100u, supply_overhead_500u; the
       crossing run
   * - A pull-up or a cascode on bias_p in the sense path opens a DC path in power-down
     - serious
     - No pull-up on the sense drain, the cascode's gate has its own PMOS stack, and ldo_adapt's gate
       line is grounded by gl_pd as ldo_bias's is.
     - row pd_current at the three corners and in the crossing run
   * - The falling path's source node, coupled to vout, is left high by the rise of vout in a wake-up
       and the path is disarmed for about 30 us
     - serious
     - A diode from that node to vss clamps it at its rest level against upward moves. Nothing holds it
       while boost is high yet; in a wake-up at typical it was back at its rest level (0.5655 against
       0.5653 V) before ready.
     - rows wakeup_step_min and wakeup_step_max (the step 1 us after ready); the overload case waits
       for the current limit
   * - A sense cascode gated from bias_p goes blind after vin falls at the cold corner
     - serious
     - The cascode's gate has its own stack of two PMOS diodes from vin, sunk by about 20 nA from
       bias_n, so it follows a falling vin at about 1 V/us.
     - not run yet: the line-step bench with a load step 20 us after vin falls is the line work's
   * - Common-gate paths resting at about 50 nA pass only 2.2 to 5 uA within the 0.12 V window of
       vout, far from the plan's 28 uA
     - serious
     - Found in the runs too: the first cut stopped at 1.029 to 1.053 V. The tail coupling added
       charge without a turn-on swing, and the falling path's common-gate device was made smaller so
       that its own gate is not dragged down. Three attempts are in the design notes.
     - rows fast_load_min and fast_load_max, at 100 ns and 10 ns edges
   * - The new PMOS stacks float to vin in power-down, so the sink NMOS and the sense cascode see 3.4
       to 3.6 V from gate to drain
     - serious
     - Each sink has an NMOS above it with its gate on vin, the sense path has a PMOS guard on pd, and
       the fast path's feed has a PMOS with its gate on vss.
     - the oxide rows of powerdown, vin_first, vddl_dip, pd_glitch and wakeup, the _hot rows
   * - The replica sink runs out of headroom: rsink falls to about 0.1 V at 0.7 to 1.35 uA of replica
       current (ss to ff), so RC stops following the load and x - vout can pass MRC's knee in the dip
     - serious
     - Not fixed. The replica leg is a plain mirror to vss, and beta gm1 RC reaches 0.63 to 0.73 at
       500 uA against the plan's 0.5, with the phase margin at 82.4 degrees or more.
     - rows phase_margin and phase_margin_full_mismatch at 500 uA, fast_load_x_margin; beta_gm1_rc
       printed by the loop bench
   * - The sense ratio is 0.75 to 1.16 of 400 over the corners, and the offset leg leaves 24 % of
       margin at 10 uA
     - minor
     - The ratio is 370 to 380 at 500 uA over the corners (352 to 398 with vin), and the offset leaves
       at most 0.0002 uA added at 10 uA of load (fast).
     - rows sense_ratio, adapt_idle, iq and iq_stretch; phase_margin_full_mismatch
   * - The rising path couples vin into pg, about -27 dB at 100 kHz
     - minor
     - Not fixed here. Supply rejection at 100 kHz is the line work's.
     - rows psrr_1k and psrr_100k (stretch)

Review of the tail coupling
---------------------------

The tail coupling (10 pF and a switch from vout into the first stage's tail) was added after the review
above, while the falling-edge rows were being met. A reviewer who had no part in it then read only the
specification, doc/architecture.rst and the subcircuits, and ran decks of its own on the whole circuit
with the extracted core, with and without the coupling, at 10 uA of load unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - vin rising from 1.8 to 3.6 V at light load takes vout far above 1.32 V, and the coupling makes it
       worse: 2.830 V against 2.618 V without it (ss, 1 us edge), 2.810 against 2.563 V (ff, 1 us),
       1.657 against 1.575 V (ss, 10 us). A rising vout pushes its charge into the tail, which rose to
       about 1.6 V and cut the pair off just when pg must follow vin. On a falling vin the coupling
       helps (0.614 against 0.546 V, ff, 1 us)
     - serious
     - Not fixed here. The overshoot without the coupling is the line step's own problem (2.78 V at
       1 us before this work). A one-way coupling, with a diode from ct to vss as the falling path
       has, was suggested and is left to the line work, which must meet its rows with the coupling in.
     - not run in CI: the line-step bench of the line work (vin edges of 10 and 1 us at 10 and 500 uA)
   * - The release of a 500 uA load with 100 ns edges has 3 mV of margin at fast: 1.3170 V against
       1.3122 V without the coupling, because ct's current takes part of the tail from the pair
     - minor
     - No change. The coupling lowers the 10 ns peak (1.3345 against 1.3469 V) and raises every low
       point (1.0866 against 1.0543 V at 100 ns).
     - rows fast_load_max and wakeup_step_max at the three corners
   * - The coupling's charge is common to both sides of the pair, so it pulls pg only once the droop
       unbalances the pair, at roughly 80 to 100 mV of vout (hand analysis)
     - minor
     - The architecture now says so. The 5 us load step is not expected to gain from it.
     - rows fast_load_min and undershoot
   * - The documents still gave 7 pF and 16 pF of MIM, and the three plates of ldo_fast (about
       12,650 um2) equal the whole drawn core's area
     - minor
     - The architecture now gives 10 pF, 19 pF and the area. boost is wired to ldo_fast and unused.
     - not a run; doc/architecture.rst
   * - After a transient operating point at ss, ct starts charged and vout is 1.006 V at 2 us and
       1.1836 V on average over 8 to 10 us, against 1.1995 V by 5 us without the coupling
     - minor
     - No change. The load benches step at 20 us and the wake-up benches start in power-down.
     - rows wakeup_settle, fast_load_min (step at 20 us)

The reviewer found no fault in the oxide voltages of the switch, the plates, the pair and its cascodes
(at most about 1.8 V on the switch), in the quiescent and power-down currents, in vin rising before
vddl, or in the loop, where the inner path through the tail is about 3 % of the main term at crossover
by hand. It did not run the slow load steps with 10 and 100 ns edges, a wake-up after a long or a short
power-down, or an entry into power-down that measures how far below 0 V ct goes.

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A 1 us vin ramp before vddl, pd low while vin is below 1.8 V, and vin changing in 10 us or
       less each take vout beyond the datasheet's figures
     - minor
     - The datasheet now states these conditions
     - not run
