=========================
Input common-mode range
=========================

1 Runs
======

The input common mode is specified from 0.6 V to 1.2 V, while every row
bench drives 0.9 V. Every branch shorts its bottom plates while it
integrates, so only differential charge reaches the summing nodes, but the
sampling switches must still pass the input at both ends of the range. At
ss_cold a 1.2 V common mode with the full-scale tone puts 1.5 V on them,
where only their PMOS conducts.

The function and offset benches are therefore run at both ends of the range
at ss_cold and ff_hot, outside CI, with ``make common_mode``. The variant
decks benches/function_cm.sp and benches/offset_cm.sp are the row decks
with both sources centred on the parameter input_cm, which the target sets
through sweeps/common_mode.toml. The differential stimulus is that of the
rows: a 1.2 Vpp differential tone at 20 kHz, and a shorted input. No row
reads the offset variant, so it runs without mismatch and gives the
systematic offset.

Each case runs on its own core, four at a time unless SWEEP_JOBS says
otherwise, so a case that fails does not stop the others.
The target exits non-zero when any case gives no figures, and writes the
figures to build/common_mode/table.md. One case can be run alone, for
example ``make common_mode CM_BENCHES=offset_cm CM_CORNERS=ff_hot
CM_LEVELS=1.2``.

2 Results
=========

The figures from the cases of ``make common_mode`` on the circuit of commit
a0eba0d (the circuit of commit 460a1e3) are given in the table below, with
the limit of the row that reads the same figure at 0.9 V. Every figure
meets that limit at both ends of the range, so the input common mode is
specified from 0.6 V to 1.2 V. The first attempt ran beside a whole
sign-off run. Its function cases at ss_cold timed out after 50 minutes and
the unfinished ones were stopped, and those were run again with the target's own command lines and the longer
time-out that sweeps/common_mode.toml now gives.

================================  ==============  ==============  =============  =============
Figure                            ss_cold, 0.6 V  ss_cold, 1.2 V  ff_hot, 0.6 V  ff_hot, 1.2 V
================================  ==============  ==============  =============  =============
gain at 20 kHz, dB (-0.5 to 0.5)  0.051           0.052           0.099          0.099
THD at 20 kHz, dBc (-60 max)      -74.3           -73.9           -76.6          -76.2
polarity (+1)                     1               1               1              1
supply current, mA                0.366           0.366           1.701          1.701
systematic offset, mV (-1 to 1)   0.0001          -0.0002         -0.0002        -0.0002
================================  ==============  ==============  =============  =============
