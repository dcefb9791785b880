Integrator ringing while it holds
=================================

The first whole-filter run at tt (a 7 us DC run with 0.3 V differential
input) settled to the right output, 305 mV, but int1's outputs rang at
24 mV peak to peak and about 330 MHz through every p1, when int1 holds and
its outputs drive only wiring and switch junctions. The ringing forced
0.27 ns time steps through half of each period. The ringamp block bench had
passed its holding case with 0.3 pF on the summing node and 0.1 pF on the
output, and a small kick (30 fF) into that network rang as well once the
summing-node capacitance fell to the 0.02 pF to 0.1 pF that int1 really
has, while a large kick settled. It is a limit cycle of the ringamp about
its trip point with almost no load.

A sweep of the holding network (summing node 0.02 pF to 0.3 pF, output
0.05 pF to 0.5 pF, kicks of 30 fF and 300 fF) at tt, ss and ff showed that
0.25 pF or more on the output stops it at all three corners. int1 then
carried 0.5 pF (four unit cells) on each output, and ``signoff sim
signoff/filter.toml stability --corner tt`` showed int1 quiet (0.06 mV) but
int2 ringing at 17.9 mV in reset, where its outputs are as lightly loaded.
The load now sits in the integrator core, on both integrators.
