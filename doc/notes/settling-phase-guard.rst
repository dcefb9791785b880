Settling measure refused a long phase at sf_cold
================================================

At the sf_cold crossing the settling bench's figures were refused with
"v(xdut.p1) does not fall within half a period of every running phase
edge". One p1 phase rose 1 ns early, at 4756.8 ns, and lasted 50.7 ns. The
measure took a running phase longer than half the clock period as a sign of
a stopped clock, although the clock generator's duty cycle is not held to
exactly half. The guard now refuses only phases longer than 0.6 of a
period, which a stopped clock still exceeds by far.
