Ringamp block bench stalls at ss_cold
=====================================

Since the bench gained int2's hold cases (a sampler and a dump capacitor
behind transmission gates on each summing node),
``signoff sim signoff/filter.toml ringamp --corner ss_cold`` no longer
finishes. Its first operating point fails gmin and source stepping, ngspice
falls back to a transient operating point, and the run was stopped after
more than seven minutes in two attempts. The same bench finishes in about
80 s at tt, ss_hot and ff_hot. The likely cause is the nodes that only
capacitors and off switches reach at time zero, which have no DC path at
-40 C with slow devices. It is not fixed, so ``make ringamp`` stalls at its
second corner, and the block figures at ss_cold come from the whole-filter
benches instead.
