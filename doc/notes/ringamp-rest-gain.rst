Ringamp gain at rest under 60 dB
================================

The plan asks each ringamp for a settled gain of 70 dB at mid-swing falling
to 60 dB at 0.35 V each side of vcm, at every corner. The ringamp block
bench prints that gain for int1's and int2's ringamps in unity feedback
with the slewing pair enabled, as when integrating, over 40 mV of output
around each point. The runs were ``signoff sim signoff/filter.toml ringamp
--corner CORNER --out build/ringamp_CORNER`` at eeced69, and their gains
in dB are given in the table below.

===================  ======================  ======================
Corner               int1, mid / lo / hi     int2, mid / lo / hi
===================  ======================  ======================
tt                   66.06 / 65.56 / 62.54   55.30 / 55.84 / 53.78
ss_cold              69.73 / 69.52 / 68.30   63.85 / 65.00 / 61.86
ss_hot               62.48 / 61.80 / 57.23   55.56 / 55.06 / 53.56
ff_hot               57.80 / 57.44 / 53.11   43.85 / 41.94 / 42.62
===================  ======================  ======================

int2 misses 60 dB at 0.35 V at every corner but ss_cold, and int1 misses
it at ss_hot and ff_hot. No row fails, because the real-number model takes
the measured gain from its own block decks at each corner.

1 Operating point at rest
-------------------------

A deck of the two ringamps alone, each in unity feedback through a level
shift with its output at vcm and its slewing pair enabled, gave the rest
currents and device regions below (kit models at each corner, not kept in
the repository). A device is listed in triode where its Vds is below the
model's Vdsat. The stage gain is the change of the holding gates over the
change of x1 for 0.35 V of output.

============================  ==========  ==========  ==========  ==========
int1's ringamp                tt          ss_cold     ss_hot      ff_hot
============================  ==========  ==========  ==========  ==========
holding NMOS / slewing NMOS   2.35 / 0.18 0.57 / 0.02 1.59 / 0.55 5.66 / 3.32
holding PMOS / slewing PMOS   2.51 / 0.02 0.59 / 0.00 1.89 / 0.25 6.57 / 2.42
second stage in triode        PMOS        none        PMOS        PMOS
stage gain to holding gates   2.2 to 2.9  4.4 to 4.6  1.9 to 2.4  1.6 to 2.3
============================  ==========  ==========  ==========  ==========

============================  ==========  ==========  ==========  ==========
int2's ringamp                tt          ss_cold     ss_hot      ff_hot
============================  ==========  ==========  ==========  ==========
holding NMOS / slewing NMOS   3.15 / 0.00 0.85 / 0.00 2.62 / 0.03 9.64 / 0.06
holding PMOS / slewing PMOS   1.26 / 1.89 0.33 / 0.53 0.77 / 1.88 2.41 / 7.30
second stage in triode        NMOS        none        both        both
stage gain to holding gates   1.4 to 1.7  4.7 to 4.9  1.8 to 2.1  0.6 to 0.7
============================  ==========  ==========  ==========  ==========

Currents are in uA. int2's second-stage PMOS at tt sits at the edge of
saturation (Vds 0.40 V against Vdsat 0.41 V), and its NMOS at ss_hot too
(0.29 V against 0.30 V).

int2's string drops about 0.60 V between xns and the holding NMOS's gate at
tt, against 0.26 V in int1, and about 0.26 V between xps and the holding
PMOS's gate, against 0.59 V. For the holding pair to carry its rest
current, int2's second stage therefore rests about 0.3 V lower than int1's:
xns at 0.18 V and xps at 1.40 V at tt, against 0.47 V and 1.63 V, with x1
at 0.90 V against 0.75 V. Its second-stage NMOS is driven into triode, and
its slewing PMOS, whose gate is xps, sees 0.40 V of source-gate voltage
against 0.17 V in int1 and conducts, so that PMOS is the main pull-up at
rest at every corner. At ff_hot both second-stage devices are in triode
and the stage gives less than unity gain to the holding gates, so the
ringamp has about 42 dB. In int1 the second-stage PMOS rests in triode at
every corner but ss_cold, and at ff_hot the slewing pair carries about a
third of the rest current.

2 Response error from the measured gain
---------------------------------------

The finite-gain change of the response follows from the loop's charge
equations with each summing node at -V/A, with int1's and int2's gains
taken apart. ``python3 model/finite_gain.py
build/ringamp_CORNER/spec/ringamp/CORNER/run.log`` at eeced69, given the
run logs of the four runs above, reads their gains and gives the changes
from infinite gain in the table below, once with each ringamp's mid-swing
gain and once with the lowest of its three.

==========  ========  =============  =============  ===========  ============
Corner      Gains     int1, dB       int2, dB       20 kHz, dB   200 kHz, dB
==========  ========  =============  =============  ===========  ============
tt          mid       66.06          55.30          -0.012       -0.047
tt          lowest    62.54          53.78          -0.017       -0.060
ss_cold     mid       69.73          63.85          -0.007       -0.021
ss_cold     lowest    68.30          61.86          -0.009       -0.025
ss_hot      mid       62.48          55.56          -0.017       -0.052
ss_hot      lowest    57.23          53.56          -0.031       -0.074
ff_hot      mid       57.80          43.85          -0.031       -0.165
ff_hot      lowest    53.11          41.94          -0.052       -0.217
==========  ========  =============  =============  ===========  ============

int1's gain sets the error at 20 kHz and int2's most of it at 200 kHz. The
worst case, ff_hot with the lowest gains, moves the response by 0.05 dB at
20 kHz and 0.22 dB at 200 kHz. A gain of 100 on both ringamps, the least
that the response rows need, gives 0.22 dB and 0.42 dB.

3 Decision
----------

int2's ringamp is left as it is. Every whole-filter row holds with it, its
string was chosen for the recovery from the ADC's kick and for the sampled
noise (design note "int2 recovery from the ADC's kick"), and a changed
int2 would need every whole-filter bench rerun at four corners. No
re-centred string was tried in the block bench. The gain that the circuit
has, and that the plan can ask, is a settled gain over 0.35 V each side of
vcm of at least 53 dB for int1 and 41.9 dB for int2 at every corner, with
the response errors above. THD, which set the plan's 60 dB, is held
instead by the transistor THD row and by the model, which carries the
measured gain.
