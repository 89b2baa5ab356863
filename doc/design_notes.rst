Design notes
============

Each entry is a failure met while building the design, with its cause and fix. Figures name the run
that showed them. Up to the drawn core they are schematic figures from ngspice runs of the benches, and
after it the whole-circuit figures simulate ldo_core from its extracted layout.

Replica not connected to the replica sink
-----------------------------------------

The first operating point showed the replica gate at vout (1.2013 V) and no current in the rsink leg
(opcheck run, typical). The replica and MRC gate used a local node instead of the rsink port. They are
now both on rsink, and the replica gate sits at 0.24 V (typical) and 0.17 V (slow).

MRC overdrive of 0.2 V was too small
------------------------------------

With the replica at an overdrive of about 0.27 V (1.5/2 um units), MRC gave 14.2 kOhm and a saturation
current of 5.5 uA, a product of 78 mV, where 22 kOhm and more than 4 uA need at least 90 mV. In
moderate inversion the triode conductance is higher than the square law gives. The replica is now
1/3 um at an overdrive of about 0.39 V, and MRC is ten such units: 22.7 kOhm and 6.3 uA at typical,
21.2 kOhm and 6.1 uA at slow (comp_block).

Wake-up overshoot with x floating
---------------------------------

The first wake-up run peaked at 2.67 V (wakeup, typical, with a behavioural stand-in for the shifter).
MRC is off until vout passes about \|Vtp\|, so x floated, CC did not load the pass gate, and the tail
pulled pg down at about 4 V/us. An NMOS from x to vout with its gate on boost now ties CC to vout early
in wake-up, and the Miller loop limits the output slew. The peak fell to 1.2015 V at typical and
1.2018 V at fast.

Wake-up overshoot at the slow corner
------------------------------------

At the slow corner the bypass stops conducting at about vout = vddl - VTN, near 0.3 V with vddl at
1.08 V and VTN near 0.8 V at -20 C, while MRC conducts only from about 0.7 V. Between them x floats again,
and the peak is 1.45 V (wakeup, slow). A reference soft start (2 MOhm and 1 pF in front of the vref
input, emptied in power-down) was tried and made it worse, 1.51 V, because the pair does not conduct
until the filtered reference passes VT, and then the amplifier slews as before. It was taken out. The
row wakeup_peak stays open at the slow corner.

Pair drain above the oxide rating in power-down
-----------------------------------------------

In power-down vfb is at 0 V and the mirror floats to vin, so the vfb device of the pair saw 3.59 V from
gate to drain (powerdown, fast, oxide_stress). NMOS cascodes with their gates on vin now hold both pair
drains below vin - 0.7 V, and the figure is 3.03 V. They also raise the first-stage gain from 50 dB to
71 dB (ea_block, typical).

Sequencer library built as a hidden file
----------------------------------------

vlnggen names its library after the first .v source, so with .sv sources only it wrote a file named
.so and still exited with 0. rtl/build_cosim.sh renames the file and fails if it is missing.

Bit-order test could not tell which pattern failed
--------------------------------------------------

The first bit-order deck stopped at the first failed measure, so a swapped wrapper failed without
showing which check caught it. Each figure is now checked on its own, and ngspice errors are a separate
test.

PSRR at 100 kHz out of reach
----------------------------

The stretch row psrr_100k asks for 25 dB at 100 kHz with 100 uA of load. The schematic gives 11.2 dB
at typical (psrr, first cut), 11.2 dB again with the cascoded pair, and 11.2 dB with a 2 pF cap_cmim
from pg to vin (scratch run, typical). Rejection at 100 kHz is about the loop gain there, and the loop
crosses over at 320 to 380 kHz (loop bench, whole run), so 25 dB needs a crossover near 1.8 MHz. That is above the output pole
(about 0.9 MHz at 10 uA) and needs about 4.5 times gm1, which the 10 uA quiescent limit does not allow
with the tail fixed at 2 uA and 100 uA of load. A tail that grows with the load current, the
load-adaptive bias of the specification's later work, was not tried.
Coupling the pass gate to vin strongly enough to hold VSG constant takes about ten times CC (100 pF).
The row stays unmet at its best figure, 11.2 dB.

Operating point with the shifter
--------------------------------

With the first shifter the regulator's DC operating point did not converge at the slow corner with vin
at 3.6 V, and ngspice's transient fallback left vout at 1.73 V at the start of the regulation sweep
(43.9 % error, regulation, slow, vdd=3.6). Several changes were needed, each shown by a whole sign-off
run:

- itl1=1000 let Newton converge at typical with vin at 3.6 V.
- While ngspice stepped gmin, pd_b and the NMOS cascode gate of the shifter sagged, the latch settled
  in power-down and could not flip back. A stiffer pd inverter and cascode-gate driver and 8/0.5 um
  PMOS cascodes fixed the slow corner.
- MIM capacitors with their PLUS pin (the kit's 55 mOhm series resistor) on high-impedance shifter
  nodes kept the operating point from converging. Every shifter MIM now has PLUS on vin or vss.
- A sink of 8 to 38 nA from the bias mirror into the shifter's cascode bias closed a loop through en_hv,
  the ibias switch and the mirror, and the slow-corner runs then failed one after another as sizes
  changed. It was taken out.
- .nodeset lines on the shifter's nodes helped single runs and broke others, so they were dropped.
- The loop bench broke the loop with a 1 TH inductor, which makes ngspice's transient fallback
  meaningless (vfb stays at 0 V). The loop is now broken by a 0 V source in series with a current
  source at the amplifier input, closed at DC, and Newton converges at every corner.
- A transient fallback, where it still happens, now runs 300 us (optran) instead of 10 us, so that the
  regulator settles. In the final whole run it happened in three of the 40 mismatch samples of the
  regulation bench (typical, vdd=1.8, samples 11, 13 and 15), whose errors lie among the others.

Loop gain measurement
---------------------

The voltage-injection probe alone read up to +15 dB of loop gain above 10 MHz, because the amplifier's
input capacitance is not small against the divider's 167 kOhm there. Tian's method (a voltage run and a
current run) now gives the loop gain with the loading in place. It reads 3 degrees less phase margin at
10 uA than the inductor break did. Its test against a known three-pole loop showed that the gain margin
loop never fired, because ngspice's AC frequency vector is complex and the comparison with the crossover
frequency failed. The comparison now takes the real part, and the gain margin is interpolated between
sweep points (it read 1 dB high at 40 points a decade).

Gate-line pull-down on entry into power-down
--------------------------------------------

gl_pd rises about 2 ns after pd, but en_hv falls only after 8 ns at the fast corner, so the 1/1 um
gate-line pull-down dragged the ibias switch node down while the switch was still closed, and the upper
switch saw 3.296 V from gate to source (shift_block, fast). A 0.5/4 um pull-down brought this to 3.18 V
but broke the operating point at the slow corner again. At 1/2 um it is 3.23 V, under the 3.3 V rating
with little margin (row shift_oxide_vgs).

Transmission-gate bypass
------------------------

The NMOS bypass gated at vddl left x floating between vout = 0.3 V and 1.0 V at the slow corner (wake-up
peak 1.47 V). A transmission gate now ties x to vout while boost is high: an NMOS 4/0.5 um whose gate is
boost_hv, clamped by three NMOS diodes at 2.1 to 2.4 V (1.8 V at vin 1.8 V), and a PMOS 4/0.5 um whose
gate is boost_b. The peak is 1.2004 to 1.2009 V at the three corners. The first boost_hv leg drew 5.4 uA
and let boost_hv reach 3.39 V at fast; a 0.5/20 um cascode leg (0.74 uA at typical) and 2/1 um clamp
diodes fixed it. In the vin-first case the PMOS, with its gate at 0 V while vddl was missing, tied x to
vout and CC held pg down, so vout reached 0.145 V at fast; 54 fF from vin to boost_b lifts its gate, and
vout now stays at 0.052 V. With the gate alone the boosted loop lost its nulling resistor: 46.3 degrees
at 10 uA (typical) and 44.3 degrees at the slow corner with vin at 3.6 V. About 20 kOhm of rhigh in
series with the gate keeps about 10 kOhm of nulling resistance, and the worst boosted margin is now
60.3 degrees (fast, 10 uA), with the wake-up peak unchanged.

First power-on oxide in the shifter
-----------------------------------

With vin first and vddl at 0 V, the shifter's NMOS cascodes (gates on vddl) saw 3.6 V from gate to drain
at the fast corner. Their gate is now casc_gate, which is vddl while vddl is up and follows the cascode
bias while vddl is missing. At the slow corner with vin at 3.6 V the cascode bias lagged the 10 us ramp
on its pA current, the detector that drives casc_gate stayed off, and a cascode saw 3.40 V. The detector
is now fed from the third stack diode, which follows the ramp, through a 0.3/10 um device (a 0.5/1 um one
drew 15 nA more from vin while vddl was up and raised the power-down current from 12.4 to 27 nA). The
vin_first figures are 2.91 V at fast and 3.22 V at slow with vin at 3.6 V.

Loss of vddl while enabled
--------------------------

With vddl dropping for 2 us while enabled, the shifter falls to power-down at vin of 3 V or more, and
when vddl returns the regulator restarts without boost, so vout peaked at 1.63 V (typical, vddl_dip).
Three attempts are recorded (vddl_dip and whole sign-off runs):

1. The sequencer is reset by gl_pd instead of pd. This fixes the fast corner (1.20 V) and is kept. At
   typical the latch re-enables before vddl passes the logic threshold, so the sequencer sees no reset
   and the peak is 1.67 V.
2. The enabling set device was driven through about 1 MOhm and 0.22 pF, so that the latch waits about
   200 ns for vddl. The peak was 1.2008 V (typical), 1.2009 V (fast) and 1.2004 V (slow), but the DC
   operating point then fell back to ngspice's transient method in every steady-state bench, and ready
   moved to 14.3 us. It was taken out.
3. The same delay from a slow-rising vddl inverter (0.3/20 um PMOS into 54 fF) gave the same peaks and the
   same fallbacks, and ready at 15.3 us (slow). A keeper on that node made the loop converge again, but the
   transient fallback then failed in 4 of the 40 mismatch samples. It was taken out.

A reset of the sequencer in the vddl domain was then built, independent of the shifter's latch
(ldo_por, fourth attempt). Its capacitor is emptied by vddl_low, a detector in the vout domain that
rises with vout as soon as vddl is a threshold below it, and vddl_low also clears en_q, so that
xn_sense no longer sees en_q at vin with its drain at 0 V. With the clear described below, vddl_dip
meets every row at the three corners (last whole run, extracted core): peak 1.2011 V (typical),
1.2073 V (slow) and 1.2010 V (fast), and the largest oxide voltage 3.27 V (fast).

Entry into power-down from the enabled state
--------------------------------------------

The pd_glitch bench, the first to enter power-down from a running regulator, found 3.74 V on xmca of
ldo_bias (fast). gl_pd pulled the mirror gate line down before en_hv fell, the ibias pin then lifted
the switch's middle node ca, and en_hv's falling edge coupled ca below 0 V while xmca's gate sat on vin.
The gate-line pull-down is now 0.3/40 um, weaker than the 1 uA pin current, and en_hv's driver from pd
0.3/20 um, so en_hv falls after the line has started down. The en_hv default stack, which acts when
vddl is lost, is 0.5/4 um for the same reason. pd_glitch now gives 3.23 V at fast (last whole run). Weaker default
stacks (0.3/20, 0.3/8 and 1/2 um) and a weaker en_q pull-up each moved operating points to ngspice's
transient fallback in more benches and were not kept.

Clear of en_q on a loss of vddl
-------------------------------

The en_q clear is a 1/0.5 um NMOS gated by vddl_low under a cascode, and the cascode's gate was tried
in four places (whole runs of scratch copies and signoff sim of vddl_dip, wakeup, powerdown and
pd_glitch, extracted core):

- On bias_p, the slow corner's whole-circuit benches fell back to the transient operating point.
- On casc_gate, no bench fell back, but casc_gate falls with vddl, so en_q was cleared too late and
  xn_sense saw 3.59 V (vddl_dip, fast).
- On vout, the cascode itself saw 3.61 V from gate to drain in wake-up, where vout is still 0 V while
  en_q is at vin (wakeup at slow, 85 C and 3.6 V).
- On tap3, one diode above bias_p, the three corners met every row (3.27 V at fast), but at ss,
  -20 C and 3.6 V (the crossing slow_cold_high_supply) the follower saw 3.33 V. The detector,
  two 0.3/2 um devices, tripped only when vddl had fallen to 0.3 V, and tap3 sagged from 1.9 to
  1.0 V while Xp_off drew on it, so the pull-up of en_q won back. A wider clear (4/0.5 um) made it
  3.38 V, since the detector then drove more gate, and a gate on tap2 gave 3.32 V.
- On bias_p again, with the detector ratioed (2/0.5 um PMOS against a 0.3/10 um NMOS), the detector
  trips at vddl 0.47 V (ss, -20 C) and 0.70 V (ff, 85 C), and the follower sees 3.14 V at ss, -20 C
  and 3.6 V and 3.27 V at the fast corner. This is kept. The slow corner's whole-circuit benches fall
  back to the transient operating point, which is recorded below with its check.

In the op-only decks of the slow wakeup run, the fallback came with a cascode gated from tap3 or
bias_p, and also with no cascode at all, while a gate on vss or casc_gate converged. No node of the
clear path floats in the transient's solution (en_q and q_off at 0 V in power-down), so this is the
same loss of Newton's path as in the regulation sweep below, not a missing DC path.

Benches that name the blocks missed ldo_por
--------------------------------------------

The first whole run with ldo_por gave no value for model_undershoot or model_output_cap at any corner
(model bench: "unknown subckt ... ldo_por"), and the first core run none for core_phase_margin. The
model bench's cell list and the loop deck, which includes the leaf blocks that the core's
configuration does not list, still named only the old blocks. ldo_por is now in the model bench's
cell list and included by benches/loop.sp, and both runs give their rows again.

Model bench ran the quiescent current twice
-------------------------------------------

The model bench ran a 200 us transient of the whole regulator at 10 uA only to measure its quiescent
current, which the transistors' load step already settles at 10 uA before the step. The bench now
takes the quiescent current from the settled start of that step and no longer runs the separate
transient. At typical it gives 4.4288 uA, as before, and the undershoot ratio stays 0.0155 (signoff
sim of the model bench, typical).

Level shifter first cut
-----------------------

These were met while the shifter was built alone (its own decks at the three corners and the vin-first
ramp).

- A cascode gate at a fixed or vddl-derived level could not keep pgup_b at or below 0.8 V at vin 1.8 V
  and at or above 1.1 V at 3.6 V. Four diode-connected PMOS below vin give a level that does both.
- The first stack diode had its well on its drain, which forward-biased the junction. Each well is now
  tied to its own source.
- pgup_b creeps down towards the cascode bias through the cascode's subthreshold current, so the stack
  has four diodes rather than five, and the bench reads the settled level.
- With en_hv taken from a latch node, enabling took about 200 ns at typical and en_hv followed pgup_b
  while vin ramped. en_hv has a cascoded driver of its own.
- In the vin-first ramp, en_hv rode up to 1.3 V through the ibias switch's drain capacitance before the
  default path engaged. 54 fF on en_hv and 13.5 fF from the latch to vin hold it below 0.2 V and make the
  latch power up in power-down.
- 1/1 um hold devices lost the write at the slow corner with vin at 1.8 V (enabling took 1.45 us);
  1/2 um hold devices fixed it.
- A follower driven straight from en_hv released gl_pd only 0.25 ns after en_hv crossed vin/2 at the
  fast corner. A threshold PMOS gated on the cascode bias now comes first, so gl_pd falls only once
  en_hv is near 3 V.

Shifter latch at slow transistors, 85 C and 3.6 V
-------------------------------------------------

The crossing corners (make crossings, first run) found the shifter bench at 3.38 V from gate to source in
Xp_hold_r and the wake-up at 3.36 V in the pg pull-up, at slow transistors, 85 C and vin 3.6 V, and
3.41 V with fast passives at the same point. In power-down Xp_casc_l is off, and its drain junction,
whose well is pgup_b, leaked 0.46 pA out of pgup_b while the off hold device gave back only 0.45 pA.
pgup_b therefore rested at 0.48 V, 3.1 V below vin, instead of near bias_p (1.37 V), and the pd edge
kicked it to 0.22 V. latch_r did the same in the enabled state and stayed there after 2 ms. Two keepers
of 0.3/30 um from vin, gated from the first tap diode, now carry about a tenth of the tap stack's current
into pgup_b and latch_r, so the low node rests where its cascode conducts. The crossing figures fell to
3.14 V (shifter) and 3.02 V (wake-up), the fast power-down current rose from 18.0 to 19.1 nA, and the
vin-first mismatch run from 0.051 to 0.057 V. Moving the cascode wells to vin instead let vout rise to
0.63 to 1.0 V in vin_first, and a 0.5/5 um keeper raised the fast shifter current in power-down to 21.2 nA
against its 20 nA row. The case is kept as the four rows ending in _hot (slow corner at 85 C, 3.6 V and
vddl 1.32 V).

Operating point of the regulation sweep
---------------------------------------

Before the core was drawn, the DC sweep of the regulation bench fell back to ngspice's transient
operating point in 3 of the 40 mismatch samples (typical, vin 1.8 V). The failures were chased one
sample at a time in scratch copies of the run decks:

- Dynamic gmin stepping, true gmin stepping and source stepping each failed in those samples, while a
  plain operating point of the same netlist converged in all but one of them, and the transient's
  solution was a normal regulating state (vout 1.198 V, every latch node at a rail).
- No single node stood out. Holding any one block's nodes with .nodeset let Newton converge, and
  lengthening the divider units by 0.4 % moved the failures to other samples (6, 7 and 13 in place of
  11, 13 and 15). With the kit's rhigh divider replaced by ideal resistors, for diagnosis only, none of
  the 40 samples fell back, but raising rhigh's thermal conductance did not help, and dropping its end
  dummies only moved the failures. This points to Newton's path through a circuit with many nodes
  held by picoamperes (the shifter's stacks and the switch nodes of the bias block) rather than to a
  node that floats in the solution, and no circuit change was found that removes it.

The fallback stays in the runs that need it. In the last whole run (signoff run of
signoff/nitidrail.toml with ldo_por, extracted core), regulation samples 1, 6, 7 and 12 (typical, vin
1.8 V) and loop samples 10 and 19 (typical, 10 uA, with and without boost) use it; the set of samples
moves whenever a device of the mismatch draw changes. The bench regulation_transient checks the
regulation samples without solving a regulating operating point: vin ramps up in 20 us from 0 V, the
regulator settles for 280 us at 10 uA, and the load ramps to 500 uA over 1 ms. Its vout error agrees
with the DC sweep's to within 0.0003 % (about 3 uV): 0.16689 against 0.16675 % (sample 1), 0.28138
against 0.28117 % (6), 0.04638 against 0.04658 % (7) and 0.04037 against 0.04017 % (12), sweep first.
The row vout_accuracy_transient holds all 40 samples to the same limit as the sweep. The loop samples
were run again with a transient fallback of 3 ms in place of 300 us (signoff sim of a scratch copy of
the configuration, loop at typical), and gave the same phase margins to 0.0001 degree: 83.835 and
62.526 degrees (sample 10, without and with boost) and 83.185 and 61.882 degrees (sample 19).

While the en_q clear was built, the slow corner's wakeup, powerdown, vddl_dip and pd_glitch fell back
as well (cascode on tap3, equal detector devices). Run again with the 3 ms fallback, their figures
matched those of the 300 us fallback: wakeup settle 6.1928 us both, ready 13.2594 us both, power-down
current 0.17548 against 0.17547 nA, vddl_dip peak 1.20727 against 1.20730 V, pd_glitch ready 13.2585
against 13.2578 us. With the kept design none of them falls back.

The crossing corners (`make crossings`, last run with ldo_por, extracted core) fall back to the
transient operating point in six runs, listed in benches/crossings_results.md: regulation at
slow_cold_high_supply and fast_cold_low_supply (vin 1.8 V), and loop (10 and 500 uA, and boosted at
10 uA) and quiescent at fast_cold_low_supply. For the two regulation runs, regulation_transient was
run at the same corners (signoff sim benches/crossings.toml regulation_transient, vin 1.8 V, no
mismatch) and agrees with the sweep to about 3 uV: 0.03576 against 0.0355 % and 0.02971 against
0.02958 %, sweep first. The loop and quiescent runs were repeated with a 3 ms transient fallback in
place of 300 us (signoff sim of a scratch copy, --samples 0) and gave the same figures: phase margin
83.017 and 108.67 degrees, boosted 61.993 degrees, quiescent current 4.6194 uA.

Drawn core
----------

Drawing ldo_core changed no size. MRC became ten 1/3 um units, written out in the schematic as the
layout has them, each row with a dummy at each end, and the estimated wire loads of ldo_ea, ldo_comp
and ldo_divider were removed, since the extraction now gives the real ones (357 fF of wiring in all).
The extracted core moved the worst phase margin from 82.3 to 82.1 degrees and the boosted one from
60.3 to 60.1 degrees.

The input pair was first drawn as ten 10/2 um units in the order ABBAABBAAB. The review of the changed
plan showed that it was not common-centroid: with five units a side in one row the two centroids lie
0.48 um apart at the 2.38 um gate pitch (the plan had said 0.24 um), and the drains did not face each
way equally, so a gradient along the row would have given an offset. Fix: four 12.5/2 um units a side
(50 um as before) in the order ABBAABBA, a dummy at each end sharing the outer vfb-side drain. Both
centroids now lie at the row's middle. The changed core matched in LVS (44 devices, 11 ports), stayed
DRC clean, gave core_phase_margin 82.07 degrees worst (slow, 10 uA, extracted) and ea_tail_headroom
0.286 V at slow (schematic).

Model operating point away from regulation
------------------------------------------

The first operating point of the model put the pass gate at 202.7 V and vout at 0 V (model load step,
typical, default parameters). The first-stage output conductance had the wrong sign and pushed pg away
from its working point. With the sign corrected, vout settled at 19.97 V, because the channel-length
term 1 + lambda VSD of the pass device changed sign once vout rose above vin. The term now uses the
magnitude of VSD, and the first stage's currents fade within 0.1 V of the rails. The model then
regulates at 1.2001 V.

Model quiescent current counted the mirror twice
------------------------------------------------

The model drew 15.41 uA from vin at 10 uA load where its equations give 14.43 uA (test_model_va). The
fitted supply term held the whole first-stage current while the mirror output drew its half of the
tail from vin as well. The diode side of the mirror now draws the same current as its output, and
iq_other is what the tail, the bias pin and the vout loads leave of the measured quiescent current.
The model's quiescent current is now 4.4289 uA against 4.4288 uA on the transistors (model, typical).

Pass device points at the fast corner
-------------------------------------

At the fast corner the pass device carries more than 10 uA at VSG 0.45 V, the lowest point of its AC
run, and the model bench stopped. The points now run from 0.3 to 1.0 V. gm6 interpolated linearly in
log current read 256.9 uS at 10 uA against 233.0 uS from the fitted device (typical), because gm6
grows about in proportion to the current. gm6 and gds are now interpolated on a log scale, and gm6
agrees with the fit within 1 % at every corner.

Output capacitance seen by the model
------------------------------------

A plate of ldo_cout with both terminals on vout (the planted fault cout_plate_shorted) moves the
transistors and the fitted model alike, so the ratio of their undershoots stays under 0.07 and the row
model_undershoot cannot see it. The model bench therefore prints the fitted output capacitance, and the
project row model_output_cap holds it to 44 to 56 pF: the specification's 50 pF with the kit's corner
spread of 45.02 to 54.99 pF (model bench, fast and slow) and 2 % for the plate edges.

Density rules in the sequencer's DRC
------------------------------------

The first KLayout DRC of the routed sequencer, with the platform's minimal deck, reported 15
violations (sequencer_flow). Every one was a density rule: global Activ, GatPoly, Metal1 to Metal5
and TopMetal density, and the coverage of 800 um windows. A block of 140 by 140 um cannot meet these
alone, and the chip's fill covers them. The flow now runs the platform's full deck with its density
rules switched off and reports 0 violations. The density rules are not checked for the sequencer.

Flow script removed the sign-off log
------------------------------------

flow/run.sh first emptied its run folder of logs. Under signoff that folder is the bench's own, so the
script also removed signoff's command.log, and signoff stopped with a Python error. The script now
works in a work/ folder of its own and empties only that.

Testbench waited too few edges after a restart
----------------------------------------------

The first run of the sequencer testbench reported 52 failures, all in restarts after a pd pulse. The
stimulus read the edge count in the same time step in which pd fell, before the reference model had
cleared it, so it stopped waiting before ready could rise. It now waits 1 ns before reading the count.
The RTL was not at fault.

Sense ratio of a lone finger
----------------------------

The sense device was planned at N = 400 against the 40 fingers of the pass device. A lone 1 um finger
carries less current per um than the array, and the ratio came out near 375 at 500 uA, 352 to 398 over
the corners and vin (pass_block bench while building ldo_pass). ldo_adapt's gains are set for that
ratio.

Keeper on the sense drain raised vout before vddl
-------------------------------------------------

A PMOS keeper from vin on the sense drain, gated from pgup_b, held that node in power-down, but its
gate loaded the shifter latch while vin rose ahead of vddl. vout rose to 1.17 V in vin_first with a
0.3/30 um keeper, and 24 mV higher with 0.3/0.5 um. The keeper is now a 0.3/1 um NMOS from vin with its
gate on pg, which conducts only while pg sits at vin, and a PMOS guard with its gate on pd sits between
the cascode and isense.

Second operating point of the adaptive tail
-------------------------------------------

The first ldo_adapt had no ceiling. A start with the pass gate low makes a large sense current, which
drove the tail past what the first-stage mirror can return, so the mirror could no longer pull pg up,
and vout stayed at vin. The first stage stops pulling pg up at about 18 uA added to the tail (ss,
1.8 V). A 112/2 um leg on bias_n under the diode and the tail legs now caps the added tail near 14 uA.

Cross feeds of the fast paths held themselves up
------------------------------------------------

Each fast path's diode current is copied into the other path's stack, so that a falling vout opens the
falling path sooner. Without a limit the two copies formed a loop that needed no bias. In vin_first, the
charging current of the rising path's diode opened the falling path through the copy, pg fell, and vout
reached 0.25 V. Each copy now passes through a device on the bias (32/0.5 um under the PMOS anchor,
4/2 um on bias_n), so nothing flows before the bias is up. Copies 2.5 times wider raised the loop gain
enough to run the rest current up fourfold at the fast corner, and the copies stay at about 0.08 of
their diodes.

New stacks floated to vin in power-down
---------------------------------------

The cascode-gate stack of the sense path and the replica stacks of ldo_fast float up to vin once their
sinks stop in power-down, and the sink NMOS below them, with 0 V on bias_n, then saw 3.4 to 3.6 V from
gate to drain at vin 3.6 V. Each sink now has an NMOS above it with its gate on vin, which holds the
sink's drain about a threshold below vin.

Falling load edges: the common-gate paths alone stop near 1.05 V
-----------------------------------------------------------------

The plan sized the falling path for (CC + Cpg) times 2.5 V/us, about 28 uA, and put it in ldo_comp with
the MRC bypass closed while it fires. Three attempts are recorded (loadstep_fast, tedge 100 ns, whole
circuit with the extracted core; lowest and highest vout at typical, slow and fast):

1. Common-gate paths resting near 110 nA, 3 pF and 6 pF, cross feeds of 0.08: 1.049, 1.053 and
   1.029 V, highest 1.323 V at fast.
2. The falling common-gate device cut from 8/1 um to 2/0.5 um, because its gate-source capacitance
   dragged its own gate down with the edge, the stacks rebalanced to about 150 nA and the cross feeds
   raised to 0.12 and 0.19: 1.072, 1.075 and 1.054 V, highest 1.312 V.
3. Attempt 2 with 7 pF from vout to the first stage's tail: 1.096, 1.103 and 1.083 V, highest
   1.317 V.

The limit of the first two is the turn-on of a path that rests at nanoamperes. It needs about 150 mV of
source swing to go from 150 nA to 6 uA (a DC sweep gave 0.16 uA at 0.65 V and 6 uA at 0.80 V of VGS),
and that swing is most of the 120 mV that vout may lose. Ideal stand-ins gave the same picture. An
ideal derivative pull of pg gave 1.052, 1.093 and 1.122 V for 3, 6 and 10 pF at typical, and a 10 to
40 ns lag hardly mattered. A larger Cf of 4.5 or 6 pF gained only 3 to 6 mV. Most of a pulse's effect
is its I times RC drop across MRC, which springs back when the pulse ends, so the paths ring at about
12 MHz and the second dip is the deepest. Lowering RC while the path fires (an ideal sink on rsink in
proportion to the path current) made the dip worse, 1.061 to 1.066 V against 1.073 V, and so did a
capacitor on the gate line, 1 pF from vout to pg, and degeneration of the common-gate device.

The tail coupling of attempt 3 uses the first stage's own 1 uA a side, which needs no turn-on. It is
built in ldo_fast beside the drawn core, so ldo_comp and its layout are unchanged and the MRC bypass
is not closed. The margin is thin at fast, 3.1 mV below and 3.5 mV above. With 10 ns edges, a stretch
row, attempt 3 gives 1.051 to 1.322 V at typical and 1.029 to 1.335 V at fast.

Tail capacitor loaded pg before vddl
------------------------------------

Connected straight to the tail, the 7 pF drew the pair's current out of pg while vin rose ahead of
vddl, and vout reached 0.287 V in vin_first. A switch whose gate was gate_n was too weak at the fast
corner, where gate_n sits at 1.0 V with the tail at 0.45 V (lowest vout 1.062 V). The switch is now
40/0.5 um with its gate on vout, about 850 Ohm at 1.2 V and open below about 0.9 V.

A held tail boost rang
----------------------

An ideal extra tail current of about 8 uA held for 200 ns after a falling edge rang at about 12 MHz with
x at -0.33 V below vout, because RC did not follow the larger gm1 in that time. The tail coupling adds
charge for the length of the edge only.

Model fits of the fast paths
----------------------------

At the fast corner the first fit of the falling path's diode failed with an rms error of 100,000 %
(model bench, fast). At 85 C a leakage floor of about 4 nA sits under the diode, and the EKV diode gives
exactly zero at 0 V. The fit of ldo_fast now starts at 20 nA. A sweep of a common-gate device at one gate
voltage could not separate its threshold from its slope factor, and the fit returned any pair of them,
so the bench sweeps a second gate level 0.15 V away and the fit refuses data with one level. The grid
search for a gate line's rest current drifted to large values and ran away, and it is now held to the
small-injection range. The gate-source capacitance of the falling common-gate device first drags its
gate down with the source, and adding it to the model moved the model's 100 ns undershoot from 121.6
to 128.4 mV (model bench, typical, before the tail coupling).

The model's 100 ns undershoot
-----------------------------

Before the tail coupling was in the model, its 100 ns undershoot was 122.0 mV against 103.2 mV on the
transistors (model bench, typical). With the coupling fitted (capacitor, switch, the vref side's share
of the pair current taken from pg at once and the mirror's share through a lag of about 20 to 30 ns)
it is 12 to 18 mV below the transistors' at the three corners. The pair and the tail node are fitted at
the lightest load, where the coupling starts from. At full load a fitted pair would be about a third as
strong and the tail's capacitance about twice as large, and the tail's rest level falls by about 62 mV
as ldo_adapt adds current, which the model leaves out. The transistors also ring at about 11 MHz after
the edge, which the model does not. model_undershoot, on 5 us edges, is met at every corner.

Operating point at the slow corner
----------------------------------

The first whole run with ldo_adapt and ldo_fast stopped in vddl_dip and wakeup_step at the slow corner
with "Too many analog/event-driven solution alternations" at the sequencer's input bridge, and gave no
value for their six rows. The DC operating point, with pd high, failed in gmin and source stepping at
-20 C in every bench with the sequencer, and the transient fallback then left the bridge alternating in
two of them. In power-down the tail capacitor's switch node, ldo_adapt's ceiling node and the two
cross-feed limit nodes of ldo_fast sit between devices that are all off, so only femtoamperes of
junction leakage define them at -20 C. With 1 TOhm from every node to ground (ngspice's rshunt) dynamic
gmin stepping converged at once (a copy of the failing wakeup_step deck at slow), and the whole run
passed. The crossing run then put 3.61 V across a device of the shifter in shift_block, wakeup and
powerdown at slow transistors, -20 C and 3.6 V, because 3.6 pA to ground outweighed what holds the
latch's side at that corner. The configuration now uses 1000 TOhm (3.6 fA at 3.6 V), with which the
slow vddl_dip and wakeup_step runs converged and the shifter's largest gate-drain voltage at that
crossing was 3.05 V. With that value one of the 40 runs of regulation_transient (sample 20, typical,
vin 3.6 V) stopped with a time step too small at 18.3 us, which it had not done with 1 TOhm, so that
row stays open in signoff/pending. The nodes still float in power-down, and the wake-up rows show that
they settle once the bias is up.

Load step just after a wake-up
------------------------------

With 7 pF of tail coupling the 100 ns step 1 us after ready fell to 1.0771 V at the fast corner (whole
run), 6 mV lower than the same step in loadstep_fast, while every other row was met. Three attempts
with a larger capacitor gave 1.0788 V (8 pF), 1.0804 V (9 pF) and 1.0816 V (10 pF, whole run), about
1.6 mV a picofarad (signoff sim wakeup_step, fast). The tail coupling is now 10 pF. The cause of the
6 mV between the two benches was not found.

Side effects of the new blocks
------------------------------

Three figures moved in the whole run, each still within its limit. The wake-up to within 2 % took
9.99 us at slow against 6.19 us before, because the tail coupling pushes a rising vout's charge into
the tail and so holds the pair back while boost raises vout. The vout error at vin 1.8 V rose from
0.033 % to 0.28 % at typical (0.39 % at fast), and over 20 mismatch samples from 0.29 % to 0.53 %.
Its cause was not examined.
The largest gate voltage at typical in power-down and in a loss of vddl rose from 2.65
and 2.83 V to 3.22 and 3.23 V, at vin 3.3 V; which device carries it was not traced.

The waveforms of loadstep_fast and wakeup_step at the fast corner (CI run) show four or five cycles of
ringing near 12 MHz after the falling edge, damped within about 0.3 us, and no node that runs away.
Their written samples are at most 10 ns apart, about eight a period, so a peak of that ringing can be
read a few millivolts short.
