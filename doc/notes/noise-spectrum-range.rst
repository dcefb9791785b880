Noise spectrum short of its stop frequency
==========================================

The first run of the estimate that folds each summing-node spectrum
(``signoff sim signoff/filter.toml noise --corner tt``) stopped with
"noise_int1_sum.txt: spectrum runs from 1 Hz to 1.99526e+10 Hz, not 1 Hz
to 2e+10 Hz". The bench checks that every spectrum covers the whole range
it integrates, and it was asked for 1 Hz to 20 GHz.

ngspice steps a decade sweep by a fixed ratio from its start, 10^(1/40) at
40 points a decade, and stops at the last point under the stop frequency.
From 1 Hz that point is 19.95 GHz, so the check failed as it should.

The sweep now stops at 10 GHz, which lies on the grid. int1's summing node
is at 12 pV/rtHz there, so the band from 10 GHz to 20 GHz would add under
0.1 uVrms to the node's 69.8 uVrms. The same command then read
206.5 uVrms.
