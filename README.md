# nitidrail

nitidrail is a capless 1.2 V LDO hard macro on IHP SG13G2 for the always-on sensor domain of a
sensor-hub chip. It takes 1.8 to 3.6 V, supplies up to 500 uA into 50 pF of on-chip cap_cmim, draws
about 4.4 uA of quiescent current, and has a power-down pin and a sequenced wake-up. Every device is
sg13_hv. The error amplifier is a two-stage Miller amplifier whose second stage is the PMOS pass
device, compensated by CC in series with a triode PMOS (MRC) whose gate comes from a diode-connected
replica, so that its resistance tracks 1/gm6 over supply, temperature and process.

```
                 vin
  +---------------+--------------------------------------+
  |  ldo_ea       |                ldo_pass               |
  |  vref --> pair + cascodes + PMOS mirror -- pg --> PMOS pass ---+--> vout
  |  vfb  -->     | tail            |                    |   |
  |  ldo_bias     |                 +-- CC -- x -- MRC ---+   |   ldo_comp
  |  ibias --> NMOS mirror -- rsink ------ replica diode <-+   |
  |               ^ boost         ldo_divider  vout - 1R - vfb - 5R - vss
  |  ldo_sequencer (clk, pd) --> boost, ready   ldo_cout 50 pF on vout
  |  ldo_shift  pd --> pgup_b, en_hv, gl_pd                    |
  +-----------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make wakeup` | builds the sequencer library and runs the whole-circuit wake-up at the typical corner, printing its figures |
| `make test` | runs the tests (measurement scripts, sequencer co-simulation) |

`bash .ci/run` installs what the project needs, builds everything, runs the whole sign-off and then the
tests. `make bench BENCH=loop CORNER=slow` runs one bench at one corner, `make gmid` extracts the gm/ID
tables into build/gmid, and `make signoff` runs every row at every corner.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45
with the kit's OSDI models, Verilator and the IHP SG13G2 PDK under PDK_ROOT. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the levels above them (ldo_core, nitidrail_analog, nitidrail) |
| rtl/ | the wake-up sequencer, its d_cosim wrapper and the script that builds the Verilator library |
| benches/ | the ngspice benches and the oxide stress script |
| sizing/ | gm/ID extraction of the hv devices |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | architecture, design review, design notes |
| tests/ | pytest tests and their input cases |
