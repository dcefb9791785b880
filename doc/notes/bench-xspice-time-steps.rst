Whole-filter runs slowed by the co-simulated sequencer
======================================================

A 3 us whole-filter run at tt took 12,095 time steps and 87 s, against
4,984 steps and 26 s with the sequencer replaced by sources. ngspice cuts
trtol from 7 to 1 whenever an XSPICE device is present, so every analog edge
was taken in far smaller steps. The sequencer's events are breakpoints and
need no tighter truncation error, so the bench harness sets ``xtrtol=7``
(and KLU), which took the same run to 4,919 steps and 28 s with the
sequencer in place. The runs were plain ngspice copies of a signoff deck.
