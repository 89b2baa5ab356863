nitidrail datasheet
===================

nitidrail is a capless 1.2 V LDO hard macro on IHP SG13G2 for an always-on sensor domain. You feed it
1.8 to 3.6 V at vin, a 1.0 V reference, a 1 uA bias current and the 1 MHz clock of the 1.2 V logic
domain, and it supplies up to 500 uA at vout into its own 50 pF of cap_cmim. It draws 4.7 uA of
quiescent current, about 20 nA in power-down, and wakes up with a boosted sequence that raises ready
once vout has settled. Every device is sg13_hv.

Figures and views
-----------------

Every figure below comes from one of these runs of this revision:

========================  ==================================================================================
Run                       What it is
========================  ==================================================================================
whole run                 ``signoff run signoff/nitidrail.toml`` (``make signoff``), logs in
                          build/signoff/nitidrail
core run                  ``signoff run signoff/ldo_core.toml``, logs in build/signoff/ldo_core
burst run                 ``make burst``, benches/burst_results.md
crossing run              ``make crossings``, benches/crossings_results.md
========================  ==================================================================================

The view column says what was simulated. "Extracted core" means the whole circuit with ldo_core
(amplifier, compensation and divider) from its extracted layout, capacitance only, and the other
blocks from their schematics with estimated wire loads. "Schematic" means a block bench on the
schematic. "Model" means the Verilog-A model fitted at that corner. "Layout" means a check of the GDS.

The three corners are:

=========  =======  ======  ======  =================  ======
Corner     Process  vin     Temp    Resistors and MIM  vddl
=========  =======  ======  ======  =================  ======
typical    tt       3.3 V   27 C    typical            1.2 V
slow       ss       1.8 V   -20 C   wcs                1.08 V
fast       ff       3.6 V   85 C    bcs                1.32 V
=========  =======  ======  ======  =================  ======

Pins
----

======  =========  ===============  ===========================================================================
Pin     Direction  Level            Function
======  =========  ===============  ===========================================================================
vin     supply     1.8 to 3.6 V     Input rail
vss     ground     0 V              Substrate and ground
vout    output     1.2 V            Regulated output, 50 pF on chip, no external capacitor
vref    input      1.0 V            Reference, drives an NMOS gate only
ibias   input      1 uA             Bias current into the pin, opened in power-down
vddl    supply     1.08 to 1.32 V   Logic supply of the sequencer and of the level shifter's input side
clk     input      vddl             1 MHz sequencer clock
pd      input      vddl             Power-down, active high, asynchronous
ready   output     vddl             High once the wake-up sequence has finished
======  =========  ===============  ===========================================================================

Operating conditions
--------------------

==========================  =======================================================================
Condition                   Range
==========================  =======================================================================
vin                         1.8 to 3.6 V
vddl                        1.08 to 1.32 V
Load current                10 to 500 uA, load steps with edges of 100 ns or slower
Capacitance added on vout   at most 200 pF, beside the macro's own 50 pF
Temperature                 -20 to 85 C
vref                        1.0 V, from a source that needs no current
ibias                       1 uA into the pin, with at least 0.1 V of compliance below vin
clk                         1 MHz, only needed during a wake-up
==========================  =======================================================================

A change of vin between 1.8 and 3.6 V in 10 us or less takes vout outside 1.08 to 1.32 V at light
load, so vin must change more slowly.

The loop is compensated for the 50 pF inside the macro, and keeps at least 45 degrees with up to 200 pF
of the supplied domain's own capacitance added on vout (see Stability). With boost held high, which
lasts only through a wake-up, and 200 pF added, a single run at typical gave 47.2 degrees at 10 uA and
81.6 degrees at 100 uA (``signoff sim signoff/nitidrail.toml loop --corner typical`` with boost 1 and
cadd 200p, extracted core); no row holds that case, and the slow and fast corners were not run. Load
steps with 10 ns edges are outside the rows (see Fast load edges).

Drive pd from the logic domain's own reset, so that pd is high while vddl comes up, and keep pd high
until vin has reached 1.8 V. With pd low while vin is below 1.8 V, vout follows vin and ready can
already be high.

Regulation
----------

vout is 1.2 V, set by a 5:6 divider against vref. The error is untrimmed and includes the offsets of
the pair and the divider.

=============================================  ========  ========  ========  ===============  =========
Figure (limit)                                 typical   slow      fast      View             Run
=============================================  ========  ========  ========  ===============  =========
Vout error, 10 to 500 uA, vin 1.8 V (2.5 %)    0.28 %    0.25 %    0.39 %    extracted core   whole
Vout error, 10 to 500 uA, vin 3.6 V (2.5 %)    0.037 %   0.048 %   0.056 %   extracted core   whole
Vout error, 20 mismatch samples (2.5 %)        0.53 %                        extracted core   whole
=============================================  ========  ========  ========  ===============  =========

The mismatch run is at the typical corner with vin 1.8 V. The same 20 samples after a slow load ramp,
with no DC operating point solved, give 0.53 % as well.

Quiescent current
-----------------

The quiescent current is the input current less the load at 10 uA of load, with the 1 uA bias and the
divider included.

=============================================  ========  ========  ========  ===============  =========
Figure (limit)                                 typical   slow      fast      View             Run
=============================================  ========  ========  ========  ===============  =========
Quiescent current (10 uA, stretch goal 5 uA)   4.74 uA   4.24 uA   5.39 uA   extracted core   whole
Beyond the load at 100 uA (10 uA)              6.88 uA   6.38 uA   7.71 uA   extracted core   whole
Beyond the load at 500 uA (25 uA)              16.59 uA  15.84 uA  17.91 uA  extracted core   whole
=============================================  ========  ========  ========  ===============  =========

The specification gives the quiescent current at the typical corner. The slow and fast figures are
those that the model bench measured on the transistors at those corners. Above about 20 uA of load the
tail and the replica grow with the load, so the supply current beyond the load rises to the two lower
rows, a current efficiency of 93 % at 100 uA and 96 % at 500 uA (typical).

Stability
---------

The loop is broken between the divider tap and the amplifier input, with voltage and current
injection, so that the divider's load stays in place.

=============================================  ========  ========  ========  ===============  =========
Figure (limit)                                 typical   slow      fast      View             Run
=============================================  ========  ========  ========  ===============  =========
Phase margin at 10 uA (45 deg)                 90.3 deg  93.0 deg  90.0 deg  extracted core   whole
Phase margin at 50 uA (45 deg)                 102 deg   106 deg   102 deg   extracted core   whole
Phase margin at 100 uA (45 deg)                106 deg   106 deg   107 deg   extracted core   whole
Phase margin at 250 uA (45 deg)                108 deg   96.2 deg  111 deg   extracted core   whole
Phase margin at 500 uA (45 deg)                98.3 deg  82.4 deg  107 deg   extracted core   whole
Phase margin with boost, 10 uA (45 deg)        77.5 deg  72.8 deg  76.4 deg  extracted core   whole
Phase margin with boost, 100 uA (45 deg)       98.7 deg  91.9 deg  98.7 deg  extracted core   whole
Phase margin at 10 uA, 20 samples (45 deg)     87.6 deg                      extracted core   whole
Phase margin with boost, 20 samples (45 deg)   75.5 deg                      extracted core   whole
Phase margin at 500 uA, 20 samples (45 deg)    91.2 deg                      extracted core   whole
200 pF added on vout, 10 uA (45 deg)           64.6 deg  65.0 deg  63.1 deg  extracted core   whole
200 pF added on vout, 100 uA (45 deg)          94.2 deg  89.2 deg  93.4 deg  extracted core   whole
200 pF added on vout, 500 uA (45 deg)          82.9 deg  67.9 deg  89.4 deg  extracted core   whole
Core phase margin, 10 and 500 uA (45 deg)      83.5 deg  82.1 deg  83.9 deg  extracted core   core
=============================================  ========  ========  ========  ===============  =========

.. image:: plots/loop.png

Load transient
--------------

=============================================  ========  ========  ========  ===============  =========
Figure (limit)                                 typical   slow      fast      View             Run
=============================================  ========  ========  ========  ===============  =========
Undershoot, 10 to 500 uA in 5 us (200 mV)      34.0 mV   31.8 mV   38.8 mV   extracted core   whole
=============================================  ========  ========  ========  ===============  =========

.. image:: plots/loadstep.png

Fast load edges
---------------

The domain's load steps in nanoseconds. The sense device, ldo_adapt and ldo_fast hold vout within the
1.08 to 1.32 V over which the kit's 1.2 V standard cells are characterised for a 10 to 500 uA step and
back with 100 ns edges.

=============================================  ========  ========  ========  ===============  =========
Figure (limit)                                 typical   slow      fast      View             Run
=============================================  ========  ========  ========  ===============  =========
Lowest vout, 100 ns edges (1.08 V)             1.1002 V  1.1070 V  1.0866 V  extracted core   whole
Highest vout, 100 ns edges (1.32 V)            1.3062 V  1.3075 V  1.3170 V  extracted core   whole
Settling to 1 %, 100 ns edges (5 us)           1.33 us   1.08 us   1.44 us   extracted core   whole
Least v(x) - v(vout), 100 ns (-0.35 V)         -0.163 V  -0.146 V  -0.185 V  extracted core   whole
Lowest vout, 10 ns edges (stretch 1.08 V)      1.0526 V  1.0614 V  1.0309 V  extracted core   whole
Highest vout, 10 ns edges (stretch 1.32 V)     1.3212 V  1.3222 V  1.3345 V  extracted core   whole
Lowest vout, step 1 us after ready (1.08 V)    1.0950 V  1.1001 V  1.0816 V  extracted core   whole
Highest vout, step 1 us after ready (1.32 V)   1.3057 V  1.3071 V  1.3164 V  extracted core   whole
Sense ratio at 500 uA (320 to 430)             380       370       375       schematic        whole
Tail added at 10 uA load (0.05 uA)             0.00 uA   0.00 uA   0.00 uA   schematic        whole
Largest tail added (16 uA)                     11.7 uA   11.5 uA   11.9 uA   schematic        whole
=============================================  ========  ========  ========  ===============  =========

The step rises at 20 us and falls at 40 us. The 10 ns stretch rows are not met, and at the
crossing corners of the crossing run the 100 ns step reached 1.0739 to 1.3382 V (slow transistors,
85 C, vin 1.8 V); see signoff/pending. The settling time runs from the end of each edge until vout
stays within 1 % of its final value, the longer of the two. The 10 ns rows are stretch rows and gate
nothing. The model's undershoot for the same 100 ns step is given under Model.

.. image:: plots/loadstep_fast.png

Supply rejection
----------------

=============================================  ========  ========  ========  ===============  =========
Figure (limit)                                 typical   slow      fast      View             Run
=============================================  ========  ========  ========  ===============  =========
PSRR at 1 kHz, 100 uA (40 dB)                  52.3 dB   50.9 dB   52.3 dB   extracted core   whole
PSRR at 100 kHz, 100 uA (stretch goal 25 dB)   13.2 dB   13.5 dB   13.1 dB   extracted core   whole
=============================================  ========  ========  ========  ===============  =========

The stretch goal at 100 kHz is not met. The loop crosses over at 320 to 380 kHz, and 25 dB at 100 kHz
would take about 4.5 times the first stage's transconductance, which the quiescent budget does not
allow with a fixed tail. The tail that grows with the load gives 13.1 to 13.5 dB at 100 uA; the
feed-forward of the input edge is the planned route to 25 dB.

.. image:: plots/psrr.png

Power-down
----------

While pd is high, the pass gate is pulled to vin, vout is discharged, ibias is opened and the bias
mirror is grounded. You can raise pd at any time, also in the middle of a wake-up.

=================================================  ========  ========  ========  ===============  =========
Figure (limit)                                     typical   slow      fast      View             Run
=================================================  ========  ========  ========  ===============  =========
Input current in power-down (200 nA, at fast)                          19.5 nA   extracted core   whole
Largest gate voltage in power-down (3.3 V)         3.22 V    1.76 V    2.99 V    extracted core   whole
vout while vin rises in 10 us before vddl (0.1 V)  0.051 V   0.020 V   0.060 V   extracted core   whole
vout, 10 us vin ramp, 20 mismatch samples (0.1 V)  0.069 V                       extracted core   whole
=================================================  ========  ========  ========  ===============  =========

With vin rising in 1 us, vout rises above 0.1 V for a short time near the end of the ramp.

Every gate oxide except the pass device's stays within 3.3 V, as gate-source and as gate-drain
voltage, in every bench of the whole run. The pass device has the whole input from gate to drain in
power-down, which the specification allows.

Wake-up and ready
-----------------

When pd falls, the level shifter enables the bias, and the sequencer holds boost high for 10 clock
cycles after a two-stage synchroniser. Boost doubles the amplifier's tail current and ties the
compensation node to vout, so that vout rises without overshoot. ready rises two cycles after boost
falls.

=================================================  ========  ========  ========  ===============  =========
Figure (limit)                                     typical   slow      fast      View             Run
=================================================  ========  ========  ========  ===============  =========
Enable to vout within 2 %, 100 uA (20 us)          8.20 us   9.99 us   6.80 us   extracted core   whole
Enable to ready, 100 uA (20 us)                    13.26 us  13.26 us  13.26 us  extracted core   whole
vout after wake-up (1.17 to 1.23 V)                1.1997 V  1.2003 V  1.1998 V  extracted core   whole
Peak of vout in wake-up (1.32 V)                   1.2008 V  1.2003 V  1.2008 V  extracted core   whole
pd high for 2 us mid wake-up, ready after (20 us)  13.26 us  13.26 us  13.26 us  extracted core   whole
pd high for 0.2 us mid wake-up, ready after        13.06 us  14.06 us  13.06 us  extracted core   whole
Peak of vout, interrupted wake-up (1.32 V)         1.2008 V  1.2014 V  1.2008 V  extracted core   whole
=================================================  ========  ========  ========  ===============  =========

.. image:: plots/wakeup.png

Loss of vddl
------------

If vddl drops while the regulator is enabled, the level shifter's detector in the vout domain trips,
and a power-on reset in the vddl domain holds the sequencer in reset for about 1 us once vddl is
back, so the regulator restarts with boost. The detector trips once vddl has fallen to 0.47 V at slow
transistors and -20 C, and to 0.70 V at the fast corner (vddl_dip at slow_cold_high_supply and at
fast, extracted core). At vin of 3 V or more the shifter falls to power-down during the loss, and at
lower vin it keeps regulating.

=================================================  ========  ========  ========  ===============  =========
Figure (limit)                                     typical   slow      fast      View             Run
=================================================  ========  ========  ========  ===============  =========
Peak of vout, vddl lost for 2 us (1.32 V)          1.2008 V  1.2032 V  1.2008 V  extracted core   whole
vout 37 us after vddl is back (1.17 to 1.23 V)     1.1996 V  1.2003 V  1.1998 V  extracted core   whole
Largest gate voltage through the loss (3.3 V)      3.23 V    1.90 V    3.20 V    extracted core   whole
=================================================  ========  ========  ========  ===============  =========

At ss, -20 C and 3.6 V the largest gate voltage through the loss was 3.14 V (``signoff sim
benches/crossings.toml vddl_dip --corner slow_cold_high_supply``, extracted core) before ldo_adapt
and ldo_fast were added; that run was not repeated.

These cases were not simulated, and you must avoid them or hold pd high until vddl is back:

- A loss of vddl in the first 2 us of a wake-up, while vout is still below about 0.9 V. The detector
  can rise only to vout, so the reset may not come.
- A return of vddl slower than 10 us. The reset is timed and may end before vddl is at its level.

Sequencer
---------

The sequencer is synthesisable SystemVerilog (rtl/ldo_sequencer.sv). In the whole run it is simulated
in ngspice through d_cosim and Verilator, with vddl-level buffers on its outputs.

===================================================  ===========  ==========  =========
Figure (limit)                                       Value        View        Run
===================================================  ===========  ==========  =========
Self-checking bench, failures (0)                    0 of 5,776   RTL         whole
Icarus reset test, unknown outputs (0)               0 of 46,812  RTL         whole
Routing and DRC violations of the routed block (0)   0            layout      whole
Setup slack at slow, 1 MHz, 5 % derate (0 ns)        99.28 ns     layout      whole
Hold slack at slow (0 ns)                            0.389 ns     layout      whole
Setup slack at fast (0 ns)                           99.59 ns     layout      whole
Hold slack at fast (0 ns)                            0.135 ns     layout      whole
===================================================  ===========  ==========  =========

The self-checking bench runs every sequence against a behavioural model of the regulator: enable from
power-down, the count of boosted cycles, ready two cycles after boost falls and only with vout within
2 %, pd in each state including mid wake-up, a stopped clock, and pd while ready is high. The flow is
the kit's stock OpenROAD flow with both Liberty sets. Its DRC runs the platform's full deck with the
density rules switched off, because a 140 by 140 um block cannot meet them alone; the chip's fill must
cover them, and they are not checked for the sequencer.

Model
-----

model/nitidrail.va is a continuous-time Verilog-A model of the regulator for OpenVAF. It contains the
first stage (gm1, its output resistance and the tail current that limits its slew), CC with the
triode nulling resistance, the pass device's gm6 and output conductance against load, the output
capacitance, the divider, the quiescent current, and power-down and boost as continuous controls. It
also contains the sense current and the tail and replica currents that ldo_adapt adds, with RC and
MRC's limit scaled from the replica current, the two common-gate fast paths with their cross feeds,
and the tail coupling with its switch, split between the pair's direct path to pg and its mirror. The
model bench fits its parameters at each corner from block simulations of the same netlist and then
compares the 10 to 500 uA step on the model with that on the transistors, with 5 us edges (the row)
and with 100 ns edges (recorded).

=================================================  ========  ========  ========  ========================  =========
Figure (limit)                                     typical   slow      fast      View                      Run
=================================================  ========  ========  ========  ========================  =========
Undershoot, transistors                            33.98 mV  31.79 mV  38.78 mV  extracted core            whole
Undershoot, model                                  33.04 mV  30.19 mV  38.21 mV  model                     whole
Model against transistors (1.0)                    0.094     0.160     0.057     model, extracted core     whole
Undershoot with 100 ns edges, transistors          99.3 mV   92.6 mV   113.2 mV  extracted core            whole
Undershoot with 100 ns edges, model                82.4 mV   78.0 mV   92.1 mV   model                     whole
Fitted output capacitance (44 to 56 pF)            50.0 pF   55.0 pF   45.0 pF   model                     whole
Fitted gm1                                         25.6 uS   27.9 uS   22.5 uS   model                     whole
=================================================  ========  ========  ========  ========================  =========

The ratio divides the difference of the two undershoots by the larger of 25 % of the transistors'
undershoot and 10 mV. With 100 ns edges the model is 15 to 21 mV short of the transistors. Its pair and
tail node are fitted at the lightest load, and it leaves out the ringing near 11 MHz that follows a fast
edge on the transistors.

On the model fitted at the typical corner, a 10 ms sensor burst profile (idle at 10 uA, bursts to
500 uA once a millisecond with 5 us edges) gives:

=========  ==========  ===========  ============  ======================  =======  =========
Burst      Duty cycle  Lowest vout  Highest vout  Average input current   View     Run
=========  ==========  ===========  ============  ======================  =======  =========
10 us      1 %         1.1660 V     1.2454 V      19.75 uA                model    burst
100 us     10 %        1.1660 V     1.2454 V      64.94 uA                model    burst
500 us     50 %        1.1660 V     1.2454 V      265.74 uA               model    burst
=========  ==========  ===========  ============  ======================  =======  =========

The input current includes the 1 uA bias.

.. image:: plots/burst.png

Layout
------

ldo_core, which holds the amplifier, the compensation and the divider, is drawn. Its area is
12,934 um2 (about 137.5 by 94.1 um), DRC with the kit's deck is clean, and LVS matches 44 devices and
11 ports (core run). The project's own check of the kit's LU.b rule and the wide-line spacing rules
reports no violation on it (tests/test_kit_rules.py); signoff cannot run that check as a bench, so its
row stays open in signoff/pending. The pass device, the bias block, the level shifter, the power-on
reset and the 50 pF are not drawn yet and are simulated from their schematics.

.. image:: plots/ldo_core.png
