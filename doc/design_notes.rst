Design notes
============

Each entry is a failure met while building the first cut, with its cause and fix. Figures name the run
that showed them. All are schematic figures from ngspice runs of the benches.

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
MRC is off until vout passes about |Vtp|, so x floated, CC did not load the pass gate, and the tail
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
crosses over at 280 to 420 kHz, so 25 dB needs a crossover near 1.8 MHz. That is above the output pole
(about 0.9 MHz at 10 uA) and needs about 4.5 times gm1, which the 10 uA quiescent limit does not allow.
Coupling the pass gate to vin strongly enough to hold VSG constant takes about ten times CC (100 pF).
The row stays unmet at its best figure, 11.2 dB.

Operating point with the shifter
--------------------------------

With the first shifter the regulator's DC operating point did not converge at the slow corner with vin
at 3.6 V, and ngspice's transient fallback left vout at 1.73 V at the start of the regulation sweep
(43.9 % error, regulation, slow, vdd=3.6). The shifter's cascode bias runs at pA at -20 C. A 30 nA sink
from the bias mirror (enabled only) and itl1=1000 made the operating point converge.
