Model bench stopped by the noise estimate's networks
====================================================

The model bench builds its walk decks from the noise estimate's networks.
Once the estimate took int1's extracted wiring, its networks needed a third
argument, and ``signoff sim signoff/filter.toml model --corner ss_cold``
exited with a TypeError before any deck ran. The model now passes the
estimated wire loads of integrator.spice for int1's walk, as it used
before, so that its tables do not change with the estimate. The same
command then ran to its end and read -70.45 dBc.
