Ringamp block bench stalls at ss_cold
=====================================

Since the bench gained int2's hold cases (a sampler and a dump capacitor
behind transmission gates on each summing node),
``signoff sim signoff/filter.toml ringamp --corner ss_cold`` no longer
finished. The run was stopped after more than seven minutes in two
attempts, while the same bench finished in about 80 s at tt, ss_hot and
ff_hot. The block figures at ss_cold were taken from the whole-filter
benches instead.

The nodes that only capacitors and off switches reach were suspected, but
they are not the cause. A run at 957d9d1 showed that both operating points
at time zero converge and that the transient ends in about a minute. The
stall is in the static transfer that follows, a DC sweep of int1's ringamp
in unity feedback through a level shift, with reltol tightened to 1e-7 so
that inputs of microvolts keep their digits. signoff runs ngspice in its
HSPICE compatibility mode, in which a DC sweep solves every point afresh by
gmin stepping instead of starting from the point before (more than 600 of
the 901 points at tt). Decks of the static network alone at ss_cold, made
from that run's deck and not kept, showed the rest. Separate operating
points at outputs from vcm - 0.45 V to vcm + 0.45 V in 50 mV steps failed
at 0.41 V, 0.46 V and 0.71 V: gmin and source stepping both failed at
reltol 1e-7, and ngspice's transient operating point that follows did not
finish in 30 s. They failed as well with reltol at 1e-7 and abstol at its
default, and every point converged with reltol at 1e-6. The sweep with the
ringamp alone in the deck stalled just as the whole bench did.

The sweep now runs at reltol 1e-6 with abstol 1e-15 and vntol 1e-10 kept.
At tt and ff_hot the bench prints the same gains and residuals as with
1e-7, to every digit shown: 66.063, 65.557 and 62.542 dB with residuals of
-0.0682 uV and +0.0040 uV at tt, and 57.801, 57.442 and 53.113 dB with
-0.0511 uV and -0.0478 uV at ff_hot. The same sweep now also carries int2's
ringamp in a static network of its own, so the bench prints the gain of
each, under names that give the integrator.

After the fix, the bench finishes at every corner. The runs were
``signoff sim signoff/filter.toml ringamp --corner CORNER --out
build/ringamp_CORNER`` at eeced69, two at a time, and gave the figures in
the table below. The gains are in dB at mid-swing (mid) and at 0.35 V
below (lo) and above (hi) vcm, and residual_pos_uv and residual_neg_uv are
int1's.

=================================  ========  ========  ========  ========
Figure                             tt        ss_cold   ss_hot    ff_hot
=================================  ========  ========  ========  ========
run time, s                        137       147       152       118
gain_int1_mid_db                   66.06     69.73     62.48     57.80
gain_int1_lo_db                    65.56     69.52     61.80     57.44
gain_int1_hi_db                    62.54     68.30     57.23     53.11
gain_int2_mid_db                   55.30     63.85     55.56     43.85
gain_int2_lo_db                    55.84     65.00     55.06     41.94
gain_int2_hi_db                    53.78     61.86     53.56     42.62
residual_pos_uv                    -0.068    -73.5     -16.3     -0.051
residual_neg_uv                    +0.004    +4.98     -0.041    -0.048
settle_int1_ns                     19.5      31.4      27.7      13.1
settle_int2_ns                     24.7      24.5      24.4      32.0
settle_int2_hold_ns                20.8      21.5      28.3      22.7
=================================  ========  ========  ========  ========

At ss_cold the rest of the bench gives a trip-point sigma of 917 uV and a
supply current of 41.4 uA. int1's residual there, -73.5 uV from above, is
the largest at any corner and inside the 0.1 mV that the plan allows.
