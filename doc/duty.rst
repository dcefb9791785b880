=========================
Clock duty-cycle range
=========================

1 Runs
======

The phases follow the clock's two halves, and int2 integrates during p1,
the clock's low half. A clock at 55 % duty cycle therefore shortens int2's
integration by 5 ns, and one at 45 % lengthens it by 5 ns. The slow corners
are where int2 needs the most time, so the function and settling benches
are run with the clock at 45 % and at 55 % at ss_cold and ss_hot, outside
CI, with ``make duty``.

The variant decks benches/function_duty.sp and benches/settling_duty.sp
are the row decks on benches/harness_duty.inc, which is the shared harness
with the clock's high time set by the parameter duty. The falling edges of
the clock stay at whole periods, so only the rising edge and p1 move.
sweeps/duty.toml gives the four cases as corners. Each case runs on its
own core, four at a time unless SWEEP_JOBS says otherwise, so a case that
fails does not stop the others, and each writes its log to build/duty/.

2 Results
=========

The figures from the cases of ``make duty`` on the circuit of commit
a0eba0d (the circuit of commit 460a1e3) are given in the table below, with
the limit of each row. Every row holds with the clock's duty cycle at 45 %
and at 55 % at both slow corners, so the duty cycle is specified from 45 %
to 55 %. The transistor THD misses the -70 dBc stretch goal at ss_cold with
the clock at 55 % (-68.0 dBc), where p1 is 5 ns shorter. The first attempt
ran beside a whole sign-off run. Three of its function cases timed out
after 50 minutes and the unfinished ones were stopped, and those were run
again with the target's own command lines
and the longer time-out that sweeps/duty.toml now gives.

==========================================  ============  ============  ===========  ===========
Figure                                      ss_cold 45 %  ss_cold 55 %  ss_hot 45 %  ss_hot 55 %
==========================================  ============  ============  ===========  ===========
gain at 20 kHz, dB (-0.5 to 0.5)            0.049         0.048         0.069        0.060
THD at 20 kHz, dBc (-60 max)                -75.8         -68.0         -71.7        -70.3
polarity (+1)                               1             1             1            1
int1 settling, ns (40 max)                  29.4          29.4          33.3         33.4
int2 settling, ns (40 max)                  35.9          36.0          25.8         25.8
int2 error when the ADC holds, mV           -0.009        -0.105        -0.013       0.067
==========================================  ============  ============  ===========  ===========

At 50 % the CI run of commit 460a1e3 reads -73.3 dBc at ss_cold and
-71.4 dBc at ss_hot.
