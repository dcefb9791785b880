Ringamp bench static sweep too slow and too coarse
==================================================

The first block bench swept the input of an open-loop ringamp in 0.1 uV
steps to read the gain and the static input. At 70 dB and more, ngspice fell
back to gmin stepping at every point and the run was stopped after more than
10 minutes at tt. The sweep now drives a ringamp in unity feedback through a
level-shifting source from out to in, so every point is a stable closed-loop
operating point and 900 points take seconds.

The next version printed both residuals as exactly 0 at tt, because ngspice
meas keeps seven digits and so quantized the inputs to 0.1 uV. Inputs are now
measured relative to the trip point. Both versions were run with
``signoff sim signoff/filter.toml ringamp --corner tt``.
