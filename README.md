# nitidrail

nitidrail is a capless 1.2 V LDO hard macro on IHP SG13G2 for the always-on sensor domain of a
sensor-hub chip. It takes 1.8 to 3.6 V, supplies up to 500 uA into 50 pF of on-chip cap_cmim, draws
about 4.7 uA of quiescent current, and has a power-down pin and a sequenced wake-up. A change of vin
between 1.8 and 3.6 V in 10 us or less takes vout outside 1.08 to 1.32 V at light load, so vin must
change more slowly. Every device is sg13_hv. The error amplifier is a two-stage Miller amplifier whose
second stage is the PMOS pass device, compensated by CC in series with a triode PMOS (MRC) whose gate
comes from a diode-connected replica, so that its resistance tracks 1/gm6 over supply, temperature and
process. Beside it, a sense device and ldo_adapt raise the tail and the replica current with the load,
and ldo_fast moves the pass gate on fast edges of vout, so that a 10 to 500 uA step with 100 ns edges
keeps vout within 1.08 to 1.32 V.

```
                 vin
  +---------------+--------------------------------------+
  |  ldo_ea       |                ldo_pass               |
  |  vref --> pair + cascodes + PMOS mirror -- pg --> PMOS pass ---+--> vout
  |  vfb  -->     | tail            |                    |   |
  |  ldo_bias     |                 +-- CC -- x -- MRC ---+   |   ldo_comp
  |  ibias --> NMOS mirror -- rsink ------ replica diode <-+   |   (x-vout gate while boosted)
  |               ^ boost         ldo_divider  vout - 1R - vfb - 5R - vss
  |  ldo_sequencer (clk, reset seq_reset) --> boost, ready   ldo_cout 50 pF
  |  ldo_shift  pd, boost --> pgup_b, en_hv, gl_pd, boost_hv, boost_b, vddl_low |
  |  ldo_por  gl_pd, vddl_low --> seq_reset                               |
  +-----------------------------------------------------------+
```

## Results

The figures come from the sign-off runs of this revision made by `make signoff`: the core run
`signoff run signoff/ldo_core.toml` and the whole run `signoff run signoff/nitidrail.toml`, named in
the Run column. The last whole run ended with SIGNOFF OPEN (the one sample of vout_accuracy_transient in signoff/pending), and the last core run with SIGNOFF OPEN
(its kit_rule_violations row, see below). In the whole circuit the layout core ldo_core (ldo_ea, ldo_comp and ldo_divider) is
simulated from its extracted layout, with capacitance only, and the other blocks (ldo_bias, ldo_pass, ldo_adapt, ldo_fast,
ldo_shift, ldo_por, ldo_cout and the sequencer's buffers) from their schematics with estimated wire
loads. Those figures are marked "extracted core". signoff's own table calls such mixed figures "on the
schematic", since part of the circuit is schematic. The block benches ea_block and comp_block simulate
the schematic of their drawn block and are marked "schematic". "Model" marks the Verilog-A model's
figures, and "RTL" and "layout" the sequencer's. Each value is the worst over the row's corners and
conditions, and the corner column names where it occurred. doc/datasheet.rst gives every function's
figures at the three corners.

### Drawn core

| Figure | Limit | Value | Worst at | View | Run |
|---|---|---|---|---|---|
| DRC of ldo_core (kit's KLayout deck) | no violation | 0 violations | | layout | core run |
| LVS of ldo_core | match | 44 devices and 11 ports match | | layout | core run |
| Phase margin at 10 and 500 uA, pass device and 50 pF as schematic (core_phase_margin) | at least 45 deg | 82.1 deg | slow, 10 uA | extracted | core run |
| Area of ldo_core (137.5 by 94.1 um) | recorded | 12,934 um2 | | layout | core run |
| LU.b and wide-line spacing, measured by layout/kit_rules.py (kit_rule_violations) | no violation | 0, from the stand-in test; the row itself is open, see signoff/pending | | layout | tests/test_kit_rules.py in CI |

### Whole circuit

| Figure | Limit | Value | Worst at | View | Run |
|---|---|---|---|---|---|
| Vout error, 10 to 500 uA, vin 1.8 and 3.6 V (vout_accuracy) | at most 2.5 % | 0.39 % | fast, vin 1.8 V | extracted core | whole run |
| The same over 20 mismatch samples (vout_accuracy_mismatch) | at most 2.5 % | 0.53 % | typical, vin 1.8 V | extracted core | whole run |
| The same after a slow load ramp, 20 samples (vout_accuracy_transient) | at most 2.5 % | 0.53 %, and no value for one sample, see signoff/pending | typical, vin 1.8 V | extracted core | whole run |
| Quiescent current, 10 uA load (iq) | at most 10 uA | 4.74 uA | typical | extracted core | whole run |
| Quiescent current, stretch (iq_stretch) | at most 5 uA | 4.74 uA | typical | extracted core | whole run |
| Phase margin at 10 and 500 uA (phase_margin) | at least 45 deg | 82.4 deg | slow, 500 uA | extracted core | whole run |
| Phase margin at 10 uA over 20 mismatch samples (phase_margin_mismatch) | at least 45 deg | 87.6 deg | typical | extracted core | whole run |
| Phase margin with boost held high, 10 and 100 uA (phase_margin_boost) | at least 45 deg | 72.8 deg | slow, 10 uA | extracted core | whole run |
| The same at 10 uA over 20 mismatch samples (phase_margin_boost_mismatch) | at least 45 deg | 75.5 deg | typical | extracted core | whole run |
| Undershoot, 10 to 500 uA in 5 us (undershoot) | at most 200 mV | 38.8 mV | fast | extracted core | whole run |
| PSRR at 1 kHz, 100 uA (psrr_1k) | at least 40 dB | 50.9 dB | slow | extracted core | whole run |
| PSRR at 100 kHz, stretch (psrr_100k) | at least 25 dB | 13.1 dB, unmet | fast | extracted core | whole run |
| Power-down current (pd_current) | at most 200 nA | 19.5 nA | fast | extracted core | whole run |
| Wake-up to Vout within 2 % (wakeup_settle) | at most 20 us | 9.99 us | slow | extracted core | whole run |
| Wake-up to ready (wakeup_ready) | at most 20 us | 13.26 us | slow | extracted core | whole run |
| Vout after wake-up with the sequencer (function_typical) | 1.17 to 1.23 V | 1.1997 V | typical | extracted core | whole run |
| The same at every corner (function) | 1.17 to 1.23 V | 1.1997 V | typical | extracted core | whole run |
| Wake-up peak of vout (wakeup_peak) | at most 1.32 V | 1.2008 V | typical | extracted core | whole run |
| Peak of vout after vddl drops for 2 us while enabled (vddl_dip_peak) | at most 1.32 V | 1.2032 V | slow | extracted core | whole run |
| vout 37 us after vddl is back (vddl_dip_recovery) | 1.17 to 1.23 V | 1.1996 V | typical | extracted core | whole run |
| pd high for 2 or 0.2 us in a wake-up: boost 1 us after the second enable (pd_glitch_boost) | at least 0.9 V | 1.08 V | slow | extracted core | whole run |
| The same: peak of vout (pd_glitch_peak) and vout at the end (pd_glitch_function) | at most 1.32 V; 1.17 to 1.23 V | 1.2014 V; 1.1997 V | slow; typical | extracted core | whole run |
| The same: ready after the second enable (pd_glitch_ready) | at most 20 us | 14.06 us | slow, 0.2 us | extracted core | whole run |
| Largest VGS or VGD, all devices but the pass device, in wake-up, power-down, vin first, loss of vddl, interrupted wake-up and the shifter bench (14 rows) | at most 3.3 V | 3.23 V | typical, wake-up, loss of vddl and interrupted wake-up | extracted core | whole run |
| The same in the shifter bench and wake-up at slow, 85 C, vin 3.6 V, vddl 1.32 V (four rows ending in _hot) | at most 3.3 V | 3.22 V | wake-up | extracted core | whole run |
| vout while vin rises in 10 us before vddl (vin_first_off) | at most 0.1 V | 0.060 V | fast | extracted core | whole run |
| The same 10 us ramp over 20 mismatch samples (vin_first_off_mismatch) | at most 0.1 V | 0.069 V | typical | extracted core | whole run |
| Lowest vout, 10 to 500 uA and back with 100 ns edges (fast_load_min) | at least 1.08 V | 1.0866 V | fast | extracted core | whole run |
| Highest vout, the same (fast_load_max) | at most 1.32 V | 1.3170 V | fast | extracted core | whole run |
| Settling to 1 % after each 100 ns edge (fast_load_settle) | at most 5 us | 1.44 us | fast | extracted core | whole run |
| Least v(x) - v(vout), the same (fast_load_x_margin) | at least -0.35 V | -0.185 V | fast | extracted core | whole run |
| The same step with 10 ns edges, stretch (fast_load_min_10n, fast_load_max_10n) | 1.08 to 1.32 V | 1.0309 V and 1.3345 V, unmet | fast | extracted core | whole run |
| The 100 ns step 1 us after ready (wakeup_step_min, wakeup_step_max) | 1.08 to 1.32 V | 1.0816 V; 1.3164 V | fast | extracted core | whole run |
| Phase margin at 50, 100 and 250 uA (phase_margin_mid) | at least 45 deg | 96.2 deg | slow, 250 uA | extracted core | whole run |
| Phase margin at 500 uA over 20 mismatch samples (phase_margin_full_mismatch) | at least 45 deg | 91.2 deg | typical | extracted core | whole run |
| Phase margin with 200 pF added on vout, 10, 100 and 500 uA (phase_margin_domain) | at least 45 deg | 63.1 deg | fast, 10 uA | extracted core | whole run |
| Input current less the load at 100 uA (supply_overhead_100u) | at most 10 uA | 7.71 uA | fast | extracted core | whole run |
| Input current less the load at 500 uA (supply_overhead_500u) | at most 25 uA | 17.91 uA | fast | extracted core | whole run |
| Pass current over sense current at 500 uA (sense_ratio) | 320 to 430 | 370 to 380 | slow, typical | schematic | whole run |
| Tail current added at 10 uA load (adapt_idle) | at most 0.05 uA | 0.0002 uA | fast | schematic | whole run |
| Largest tail current added (adapt_ceiling) | at most 16 uA | 11.9 uA | fast | schematic | whole run |
| MRC current limit (comp_current_limit) | at least 4 uA | 6.07 uA | slow, vin 1.8 V | schematic | whole run |
| Pair tail node (ea_tail_headroom) | at least 0.2 V | 0.286 V | slow | schematic | whole run |
| Model against transistor undershoot (model_undershoot) | at most 1.0 | 0.160 | slow | model and extracted core | whole run |
| Output capacitance fitted by the model (model_output_cap) | 44 to 56 pF | 45.0 to 55.0 pF | fast, slow | model | whole run |
| Sequencer testbench, failures (sequencer_bench) | 0 | 0 of 5,776 checks | | RTL | whole run |
| Icarus reset test, unknown outputs (sequencer_reset) | 0 | 0 of 46,812 checks | | RTL | whole run |
| Routed sequencer, router and DRC violations (flow_violations) | 0 | 0 | | layout | whole run |
| Setup and hold slack at slow, 1 MHz, 5 % derate | at least 0 ns | 99.28 ns, 0.389 ns | | layout | whole run |
| Setup and hold slack at fast | at least 0 ns | 99.59 ns, 0.135 ns | | layout | whole run |

The sequencer's DRC runs the platform's full deck with its density rules switched off, because a block
of 140 by 140 um cannot meet them alone; they are left to the chip's fill and are not checked for the
sequencer.

Each of the five planted faults of tests/faults is caught in the last whole run: adapt_replica_on_tail by
phase_margin, mrc_gate_on_vout by
comp_current_limit, cout_plate_shorted by model_output_cap, sequencer_count_from_first_stage by
sequencer_bench, and divider_tap_wrong_unit by the core's LVS.

The open items, with their reasons, are in signoff/pending, which CI prints. The results of the
crossing corners (`make crossings`, outside CI) are in benches/crossings_results.md, and those of the
10 ms sensor burst on the model (`make burst`, outside CI) in benches/burst_results.md. The main
curves at the typical corner are in doc/plots (wake-up, loop gain, load step, fast load edges, supply
rejection), drawn
by `make plots` from the same run, together with the burst on the model and a picture of the drawn
core.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make wakeup` | builds the sequencer library and runs the whole-circuit wake-up at the typical corner, printing its figures |
| `make test` | runs the tests (measurement scripts, model fit, sequencer co-simulation and logic checks) |

`bash .ci/run` installs what the project needs, builds everything, runs the whole sign-off of both
configurations and then the tests. `make bench BENCH=loop CORNER=slow` runs one bench at one corner,
`make gmid` extracts the gm/ID tables into build/gmid, `make layout` draws the core into
build/gds/ldo_core.gds, `make model` compiles the Verilog-A model, `make signoff` runs every row at
every corner, and `make plots` redraws doc/plots from that run. Outside CI, `make crossings` runs each
block's shortest bench at the crossing corners of benches/crossings.toml and rewrites
benches/crossings_results.md, and `make burst` runs the 10 ms sensor burst on the model and rewrites
benches/burst_results.md and doc/plots/burst.png. `make sequencer-bench`, `make sequencer-reset` and
`make sequencer-flow` run the sequencer's testbench, reset test and OpenROAD flow on their own.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45
with the kit's OSDI models, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under FLOW_HOME, OpenVAF, KLayout, Magic, Netgen and the IHP SG13G2 PDK under PDK_ROOT. The layout
script uses gdstk and the klayout module from PyPI, and the plots use matplotlib. Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the levels above them (ldo_core, nitidrail_analog, nitidrail) |
| rtl/ | the wake-up sequencer, its d_cosim wrapper, the script that builds the Verilator library, and the testbench and reset test (rtl/tb) |
| model/ | the Verilog-A model of the regulator and its parameter fit |
| flow/ | the sequencer's OpenROAD flow script and its constraints |
| benches/ | the ngspice benches, the model and sequencer command benches, the oxide stress script, the crossing corners and the burst |
| layout/ | the layout script of ldo_core and the project's own check of two kit rules |
| sizing/ | gm/ID extraction of the hv devices |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, architecture, design review, design notes, and the plots with their script |
| tests/ | pytest tests, their input cases and the planted faults |
