Top-plate replicas within the generator's budget
================================================

The reference generator drew 319 uA at tt against its budget of 120 uA, of
which the vcm divider takes 43 uA (``signoff sim signoff/filter.toml
refgen --corner tt`` on commit c8afaee). Each top-plate reference was a
whole copy of its integrator's ringamp in unity feedback and drew what one
ringamp draws, 138 uA at tt. The same bench read each reference within
0.22 mV of its own integrator's summing-node level at every corner.

A replica at a quarter of that current cannot be built from exact
fractions of the ringamp's devices. The kit's models are binned in W and
L, and below the widest bin (7 um and wider) the threshold and its corner
and temperature terms move with both. The input inverter sets the
reference directly and the clamp through its share of the x1 current, so
both must hold their thresholds to about a millivolt. The second stage
acts through the first stage's gain of about 10 and needs about 10 mV. The trials below were netlists
run on the refgen bench at the four corners and not committed. They give
the tracking of int1's and int2's replicas in mV at tt, ss_cold, ss_hot
and ff_hot.

================================================  ========================  ==========================
Replica                                           int1                      int2
================================================  ========================  ==========================
every device a quarter of its W/L, in width       6.9, 5.1, 5.7, 9.3        10.0, 8.7, 13.1, 13.6
down to 0.42 um, then in length
every device as four copies in series             -3.2, -2.0, 0.5, -11.9    -3.6, -5.4, -0.2, -14.8
input NMOS cut in width alone (4/2)               7.3, 5.4, 6.5, 8.5
input NMOS cut in length alone (16/8)             -9.1, -14.2, -9.5, -3.8
int2's input PMOS at a quarter of its width                                 1.3, 1.6, 5.2, 0.4
(4/1)
================================================  ========================  ==========================

In the two input NMOS trials the input PMOS was cut to 8/2, the clamp to a
quarter, and the stages after x1 stayed at full size. Every longer cut of int2's input PMOS
(4.4/1.1 to 7/1.75) read 5.2 mV to 11.6 mV low at ff_hot. The stages after
x1 at full size also made the replica ring, 39 mV below rest after the
bench's 52 mV kick at ss_cold, because the output pole stayed where the
ringamp's is while the stages before it slowed by four. A second stage of
one device at a quarter of the W/L read 2.5 mV high at ff_hot, and int2's
clamp PMOS as two in series read 2.4 mV lower at ff_hot than as one.

The bench's first servo for the summing-node level had no bound, and at
ss_cold one trial's operating point settled on a false solution with the
ringamp's input at -1.7 kV. The bench failed it, because the output was
not at vcm, and the servo now holds the input within 0.4 V of vdd/2.

Each replica (subcircuit replica in spice/refgen.spice) keeps the
ringamp's devices and nets. Its input inverter and clamp are cut by a
ratio of 5 in int1's replica and 3 in int2's, and everything after x1 by
4. The input pair keeps its W/L over that ratio, with int1's NMOS at
4.2/2.625 and PMOS at 7/2.19 (in the widest bin), and int2's NMOS at
6.8/2.55 and PMOS at 5.33/1, its own length. After x1 each device is at
half width and two in series, which keeps each node's capacitance, so all
poles move down together with the output pole on the unchanged 4 pF. The
holding NMOS, already at the minimum width, is four in series, and each
resistor is four copies of the ringamp's in series, heads included. The
refgen bench then read as below on commit 1ba63e5 (``signoff sim
signoff/filter.toml refgen --corner C``).

=====================================  =======  ========  =======  =======
Figure                                 tt       ss_cold   ss_hot   ff_hot
=====================================  =======  ========  =======  =======
generator current, uA                  112.2    55.1      78.9     181.3
vtop1_track_mv                         1.00     0.88      0.32     0.88
vtop2_track_mv                         -0.61    -1.00     1.58     -0.53
swing below rest after the kick, mV    1.6      3.2       0.02     1.8
(worse replica)
recovery to 1 mV, ns (slower)          50.5     57.0      71.1     81.7
=====================================  =======  ========  =======  =======

Recovery from the kick takes 24 ns to 82 ns against 5 ns to 16 ns before,
because each replica's output stage now runs at a quarter of the current.
In the running filter, the start-up bench read vtop1 0.44 mV and vtop2
-0.57 mV from their summing nodes at tt, with vcm 2.43 mV under vdd/2
(``signoff sim signoff/filter.toml startup --corner tt`` on commit
95b03af). It was not run at the other corners.
