nitidrail architecture
======================

nitidrail is a capless 1.2 V LDO for an always-on sensor domain on IHP SG13G2. It takes 1.8 to 3.6 V
at vin, delivers 10 to 500 uA into 50 pF of on-chip cap_cmim, and uses sg13_hv devices only. A 1.0 V
reference, a 1 uA bias current and a 1 MHz clock come from outside. The quiescent target is 4.5 uA at
the typical corner.

The error amplifier is a two-stage Miller amplifier. Its first stage is an NMOS pair with a PMOS mirror
on vin, and its second stage is the PMOS pass device. The Miller capacitor CC sits in series with a
triode PMOS, MRC, whose gate comes from a diode-connected replica so that its resistance tracks 1/gm6.
RC is set to (1 + CL/CC)/gm6 at minimum load, which puts the nulling zero on the output pole, as in the
triode nulling resistor M8 of CMOS op-amp with capacitive load, step 6.

Ports
-----

======  =========  ===============  =====================================================================
Pin     Direction  Level            Function
======  =========  ===============  =====================================================================
vin     supply     1.8 to 3.6 V     Input rail
vss     ground     0 V              Substrate and ground
vout    output     1.2 V            Regulated output with 50 pF on chip
vref    input      1.0 V            Reference, drives an NMOS gate only
ibias   input      1 uA             Bias current into the pin, released in power-down
vddl    supply     1.08 to 1.32 V   Logic supply of the sequencer and of the shifter's input side
clk     input      vddl             1 MHz sequencer clock
pd      input      vddl             Power-down, active high, asynchronous
ready   output     vddl             High once the wake-up sequence has finished
======  =========  ===============  =====================================================================

Blocks
------

Each block is one SPICE subcircuit in one file under ip/. The layout core, ldo_core, holds ldo_ea,
ldo_comp and ldo_divider.

=================  ==========================================================  ==========================
Block              Contents                                                    Design values
=================  ==========================================================  ==========================
ldo_bias           NMOS diode for ibias, mirror legs for the tail and the       tail 2 uA (4 uA boosted),
                   replica sink, a boost leg with a vddl-level series switch,   rsink 0.5 uA
                   the ibias switch as two series NMOS (upper gate on vin,
                   lower gate on en_hv), and a pull-down of the mirror gate
                   line driven by gl_pd (0.3/40 um, weaker than the 1 uA pin
                   current); the gate line leaves on bias_n for the legs of
                   ldo_pass, ldo_adapt and ldo_fast
ldo_ea             NMOS pair 50/2 um a side as four 12.5/2 um units, NMOS      gm1 about 25 uS at 1 uA a
                   cascodes 10/1 um on both pair drains with their gates on    side
                   vin, PMOS mirror 4/4 um on vin, dummies at each row end
ldo_comp           CC as two 5 pF cap_cmim between pg and x, MRC (ten 1/3 um   CC 10 pF, RC about 22 kOhm
                   units) between x and vout, replica 1/3 um from vout to      at tt, MRC limit 5 uA
                   rsink, both in an n-well on vout, and a transmission gate
                   across MRC driven by boost_hv and boost_b
ldo_divider        six rhigh units of about 200 kOhm (1 um wide), one above    vfb = 5/6 vout, 1 uA
                   vfb and five below, and a dummy at each end
ldo_pass           PMOS pass device 400/0.5 um in 40 fingers, PMOS pull-up     VSG 0.55 V at 11.5 uA,
                   of pg driven by pgup_b, NMOS discharge of vout from pd,     0.8 V at 500 uA (tt),
                   a 1/0.5 um sense PMOS on pg whose drain leaves on isense    isense about Iload/375
                   through a 4/0.5 um cascode and an 8/0.5 um guard on pd;
                   the cascode's gate comes from two PMOS diodes on vin
                   sunk by about 20 nA from bias_n
ldo_adapt          a diode for isense with an offset leg on bias_n, eight      tail + about 0.019 Iload
                   10/2 um tail legs and one replica leg, a 112/2 um ceiling   above 20 uA, at most
                   leg on bias_n, and a gate-line pull-down on gl_pd           11.5 to 11.9 uA added
ldo_fast           falling path: 3 pF from vout to the source of a 2/0.5 um    paths rest near 150 nA
                   common-gate NMOS into pg, clamped by a 4/2 um diode;        (60 to 200 nA over
                   rising path: 6 pF into a 40/0.5 um PMOS diode on vin and a  corners), about 6 uA
                   10/0.5 um common-gate PMOS into pg; cross feeds between     each at 150 mV of
                   them; 10 pF from vout to the first stage's tail through a   swing; 19 pF of MIM
                   switch whose gate is vout
ldo_shift          vddl inverters, a cascoded hv latch with two keepers,       a few nA from vin, 0.7 uA
                   drivers that make pgup_b, en_hv and gl_pd from pd, and      more while boost is high
                   boost_hv and boost_b from boost, and a vddl-loss detector
                   in the vout domain (vddl_low)
ldo_por            vddl-domain power-on reset: a 120 fF capacitor charged      reset about 1 us after
                   from vddl through a 0.3/20 um PMOS and emptied by           vddl returns
                   vddl_low, an inverter, and seq_reset = gl_pd or por
ldo_cout           50 pF as eight 6.25 pF cap_cmim, schematic only
ldo_sequencer      SystemVerilog, run in ngspice by d_cosim and Verilator      see wake-up
=================  ==========================================================  ==========================

ldo_core has two feedback pins. vfb_div is the divider tap and vfb the amplifier input, and the level
above joins them. The loop bench breaks the loop between them.

ldo_shift has these outputs.

======  ======================================  =================================  ==============================
Output  Drives                                  Power-down (pd high)               Enabled (pd low)
======  ======================================  =================================  ==============================
pgup_b  gate of the pg pull-up PMOS             low, a threshold above bias_p      vin
en_hv   gate of the lower ibias switch          0 V                                vin
gl_pd   gate of the mirror gate-line pull-down  vddl                               0 V, after en_hv has risen
======  ======================================  =================================  ==============================

A sixth output, vddl_low, is vout while vddl is low and 0 V while vddl is up. It comes from a
2/0.5 um PMOS (gate vddl, source and well on vout) against a 0.3/10 um NMOS (gate vddl), so it needs no
bias and trips while vddl falls through 0.47 V (ss, -20 C) to 0.70 V (ff, 85 C), while the regulator
still holds vout from vin. It clears en_q through a 1/0.5 um NMOS under a cascode on bias_p, and it
empties ldo_por's capacitor. en_hv's driver from pd is 0.3/20 um and the en_hv default stack 0.5/4 um,
so that en_hv falls slowly on entry into power-down and on a loss of vddl, after the gate line has
started down, and its edge does not couple the ibias switch's middle node below 0 V.

While boost is high and pd low, boost_hv is held by three NMOS diodes at about min(vin, 2.1 to 2.6 V),
and boost_b is 0 V. While boost is low, or in power-down, boost_hv is 0 V and boost_b is at vddl. The
shifter's PMOS cascodes take their gate bias (bias_p, vin - 2.1 V to vin - 2.9 V over the corners) from
a stack of four PMOS diodes and a vddl-fed sink of a few nA. Its NMOS cascodes take their gate
(casc_gate) from vddl, or from bias_p while vddl is missing, so that vin arriving first does not put the
whole input across them. Two 0.3/30 um keepers from vin, gated from the first stack diode, feed the
latch's two sides with about a tenth of the stack's current, so that the low side rests where its
cascode conducts and not where junction leakages balance.

With vddl and pd both at 0 V (vin rising before vddl at first power-on), the shifter settles with
pgup_b low and en_hv low, so the pg pull-up is on and ibias is open. gl_pd and the vout discharge are
off then, since vddl is absent. If vddl is lost while enabled, vddl_low rises with vout at once and
clears en_q and the power-on reset's capacitor; the latch falls back to power-down within about 1 us at
vin of 3 V or more, and later or not at all at lower vin. When vddl returns, ldo_por holds the sequencer
in reset for about 1 us, so the regulator restarts with boost, whichever state the latch kept.

Oxide voltages
--------------

Every gate oxide sees at most 3.3 V, as \|VGS\| and as \|VGD\|, at vin = 3.6 V. The one exception is the
pass device in power-down, which has the whole input between gate and drain. The measures are:

- Ground-side NMOS switches are driven at vddl level (pd, boost, gl_pd).
- The shifter keeps its PMOS gates at or above vin - 2.5 V and cascodes its full-swing output.
- The ibias switch is two NMOS in series. The upper one has its gate on vin, so in power-down the lower
  one sees about vin - 0.7 V at its drain against 0 V at its gate.
- The pair's drains sit behind NMOS cascodes with their gates on vin. In power-down vfb is at 0 V and the
  mirror floats to vin, so without them the vfb device would see the whole input from gate to drain.

Power-down and wake-up
----------------------

While pd is high, pg is pulled to vin, vout is discharged, ibias is opened and the mirror gate line is
grounded. The divider then has no voltage across it. When pd falls, the ibias switch closes before the
gate-line pull-down lets go.

The sequencer is reset asynchronously by seq_reset from ldo_por, which is gl_pd or por. gl_pd is high
in power-down and falls only once the shifter has enabled the bias, so a first power-on in which the
shifter starts in power-down also resets it. por is high for about 1 us after vddl returns from a loss
that vddl_low saw, so a loss of vddl while enabled also restarts the sequence. pd raised for a short
time in the middle of a wake-up raises gl_pd and so resets it too. In reset, boost is high and ready is
low. A two-stage
synchroniser releases the reset, a counter runs for 10 clock cycles, boost falls, and ready rises 2
cycles later, 13 to 15 us after pd falls. Boost doubles the tail only.

MRC carries the Miller current only once vout is near its final value, because its gate is the
replica's and the replica needs about 1 V of vout before it conducts its 0.5 uA. Early in wake-up node
x would therefore float, the pass gate would fall at the tail current into about 1 pF, and vout would
overshoot. While boost is high a transmission gate of two 4/0.5 um devices, in series with about
20 kOhm of rhigh, ties x to vout: an NMOS whose gate (boost_hv) is clamped at about min(vin, 2.2 V)
covers low vout, and a PMOS whose gate (boost_b) is at 0 V covers vout above \|Vtp\|. CC then loads the
pass gate through vout from the start, and the Miller loop limits the output slew to Itail/CC
(0.4 V/us). With MRC and the gate path in parallel, the boosted loop keeps about 10 kOhm of nulling
resistance and 60 degrees or more of phase margin at 10 uA.

Fast load edges
---------------

The domain that vout supplies switches its load in nanoseconds, while the loop's first stage moves pg
by at most its tail current. Three additions work beside the two-stage amplifier and leave its
topology as it is.

The sense device in ldo_pass copies the pass current at about 1/375 into isense. ldo_adapt takes an
offset of about 64 nA from it, so that nothing is added at 10 uA of load, and mirrors the rest with a
gain of 8 into the tail and a gain of 1 into the replica sink. gm1 then grows with the load, and RC
falls with the replica current as about its square root, so that the nulling zero follows the output
pole. A 112/2 um leg on bias_n caps the added tail near 12 uA. Without that cap a start with pg low
is a second operating point, in which the tail outgrows what the first stage's mirror can return and
vout stays at vin.

ldo_fast answers the edges of vout before the loop can. A falling vout pulls its common-gate NMOS's
source down through 3 pF and so pulls pg down, and a rising vout pushes pg up through the PMOS
counterpart on 6 pF. Each path rests near 150 nA from a replica stack on bias_n and needs about
150 mV of swing to reach 6 uA, so each diode's surge is also copied, at about 0.12 and 0.19, into the
other path's stack. Each copy passes through a device on the bias, so the pair of copies cannot hold
itself up while the bias is off. The largest share of the falling response comes from 10 pF between
vout and the first stage's tail. A falling vout pulls the tail down, and the pair, already at 1 uA a
side, passes that charge to pg through its vref side before the mirror answers. The charge is common
to both sides, and the mirror returns the vfb side's share within 10 to 20 ns, so the net pull on pg
comes only once the droop unbalances the pair, at roughly 80 mV of vout or more. Small and slow
steps gain nothing from it. The switch in series
has its gate on vout, so it opens below about 0.9 V of vout and the capacitor draws nothing from pg
while vin rises ahead of vddl. A rising vout pushes the same charge into the tail and cuts the pair
off for a while, which slows pg on a rising vin (see the design review). The three MIM plates of
ldo_fast take about 12,650 um2, as much as the whole drawn core.

The falling path's source node is clamped by its diode against upward moves, so a rising vout in a
wake-up leaves it at rest. Nothing holds it while boost is high: boost is wired to ldo_fast, but no
device there uses it yet. In the wake-up runs the node is back at rest before ready rises.

Layout core
-----------

ldo_core holds ldo_ea, ldo_comp and ldo_divider and is drawn by layout/ldo_core.py, which places the
kit's PCells and wires them itself. The cell is about 137.5 by 94.1 um, and signoff measures its area
on the GDS as 12,934 um2. The two 5 pF MIM plates
of CC lie side by side along the top, their top plates joined on TopMetal1 and taken down to pg, their
bottom plates joined on Metal5 and taken down to x. The transistors lie in one band below them, and the
divider runs along the bottom edge.

=================  =========================================================================================
Group              Arrangement
=================  =========================================================================================
Input pair         eight 12.5/2 um units in the order ABBAABBA (A on vfb), neighbours sharing a diffusion,
                   a dummy at each end; both centroids lie at the row's middle and each side has two
                   drains facing each way
Cascodes, mirror   the two cascodes between dummies beside the pair, the 4/4 um mirror between dummies in
                   its own n-well on vin
MRC and replica    ten 1/3 um MRC units with the replica in the middle and a dummy at each end, in one
                   n-well on vout that also holds the bypass PMOS
Divider            six 1 by 135 um rhigh units side by side along x, a dummy tied to vss at each end
Bypass             the 4/0.5 um NMOS and the 1 by 13.5 um rhigh at the right end of the NMOS band, the
                   4/0.5 um PMOS in the MRC well
Ties               substrate ties along both sides of the NMOS band and below the divider, 1 um wide
                   n-well ties in both wells, every N+ area within 20 um of a substrate tie (LU.b)
=================  =========================================================================================

Every port is a Metal3 pin with its label in the top cell. vout and vfb_div lie at the cell's edges, and
the others in the channel between the transistors and CC.

Verification
------------

signoff/nitidrail.toml includes the locked limits (kind models, corners typical, slow and fast) and
names the leaf blocks as cells, with ldo_core in place of its three children, so that the whole circuit
simulates the core from its extracted layout. signoff/ldo_core.toml (kind analog) holds the drawn core
to DRC and LVS and runs the loop bench as core_loop on it. Each bench is a plain deck under benches/,
except kit_rules, which runs a script on the GDS, and the command benches model, sequencer_bench,
sequencer_reset and sequencer_flow below.

====================  ===================================================================================
Bench                 What it does
====================  ===================================================================================
regulation            DC sweep of the load from 10 to 500 uA
regulation_transient  vin ramp from 0 V, 280 us at 10 uA, then a 1 ms load ramp to 500 uA
quiescent             vin current less the load at the end of a 200 us transient, at 10, 100 and 500 uA
loop                  AC, voltage and current injection between vfb_div and vfb, iload, boost and the
                      capacitance added on vout (cadd) as parameters
loadstep              10 to 500 uA and back with 5 us edges
loadstep_fast         10 to 500 uA and back with edges of tedge (100 ns and 10 ns): lowest and highest
                      vout, settling to 1 %, least v(x) - v(vout)
psrr                  AC on vin, 100 uA load
powerdown             whole circuit with the sequencer, pd high, end of a 20 us transient
wakeup                whole circuit with the sequencer and the clock, pd falls at 5 us, 100 uA load
vin_first             whole circuit, vin ramps to the corner's value in 10 us with vddl, pd and clk at 0 V
vddl_dip              whole circuit, enabled, vddl drops to 0 V for 2 us and comes back
wakeup_step           whole circuit with the sequencer, 10 to 500 uA and back with 100 ns edges 1 us
                      after ready
pass_block            sense ratio of ldo_pass at 10, 100 and 500 uA and at both ends of vin
adapt_block           tail and replica currents that ldo_adapt adds at 10 to 500 uA of load, and its ceiling
pd_glitch             whole circuit, pd high for 2 us in the middle of a wake-up and low again: boost of the
                      second wake-up, vout peak, ready within 20 us of the second enable, oxide voltages
comp_block            MRC resistance (AC into pg) and current limit (a fast fall of pg)
ea_block              gm1, tail node and first-stage gain
shift_block           levels, delays, order of en_hv and gl_pd, static current of the shifter
kit_rules             layout/kit_rules.py on the core's GDS: LU.b and the wide-line spacing rules
model                 command: block simulations through the corner's netlist, a fit of the Verilog-A
                      model's parameters, and the 10 to 500 uA step with 5 us and with 100 ns edges on
                      the transistors and on the model
sequencer_bench       command: SystemVerilog testbench of the sequencer against a behavioural regulator
sequencer_reset       command: Icarus reset test, fails on any unknown output from several starting states
sequencer_flow        command: the kit's stock OpenROAD flow at the slow and fast Liberty sets
====================  ===================================================================================

Benches feed the bias from vin through a 1 uA source whose compliance ends 0.1 V below vin, and the clock
and pd through 1 kOhm with 5 ns edges. Every run uses ngspice's itl1=1000 and 1000 TOhm from every node to ground (rshunt), which
stands for junction leakage on the nodes that float in power-down, and a transient fallback of
the operating point runs for 300 us (optran), long enough for the regulator to settle. Loads taper to zero below 0.3 V. Steady-state benches drive boost
low through 1 kOhm. The powerdown, wakeup, vin_first, vddl_dip, pd_glitch and shift_block benches write their node
voltages, and benches/oxide_stress.py prints the largest \|VGS\| and \|VGD\| of every MOS in the circuit.
The loop gain comes from two AC runs, one with a voltage and one with a current injected at the
amplifier input (benches/loop_gain.inc), so that the divider's loading stays in place.

benches/crossings.toml adds eight crossing corners to the whole configuration (every combination of ss
or ff with 1.8 or 3.6 V and -20 or 85 C that the three corners leave out, and slow transistors with fast
passives and the reverse). `make crossings` runs each block's shortest bench there, outside CI, and
writes benches/crossings_results.md.

