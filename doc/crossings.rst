=======================
Crossings of the ranges
=======================

1 Runs
======

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, with ``make crossings`` or one
bench at a time with ``signoff sim sweeps/crossings.toml BENCH --corner
CROSSING``. sweeps/crossings.toml includes the filter's configuration, so
every locked row also holds at each crossing. The crossings are listed
below.

==================  =======  ======  =======  =============
Crossing            Devices  Supply  Temp.    R and C
==================  =======  ======  =======  =============
ff_cold             ff       1.98 V  -40 C    low
ff_hot_low          ff       1.62 V  125 C    low
sf_cold             sf       1.62 V  -40 C    high
fs_cold             fs       1.62 V  -40 C    high
ss_cold_low_rc      ss       1.62 V  -40 C    low
ff_hot_high_rc      ff       1.98 V  125 C    high
==================  =======  ======  =======  =============

The runs were made on 2026-12-21 with ``make crossings`` on commit b9c1901,
with int1 extracted. That circuit has int2's own string and slewing NMOS,
the reference generator's reduced replicas and int1's larger second-stage
NMOS. The settling run at ff_hot_high_rc was repeated on commit 957d9d1,
before those last two changes, and read the same 43.6 ns.

2 Results
=========

The figures are given in the table below. The settling rows and sample_lead
are locked rows, the tracking figures stand for the project's vtop1_tracking
and vtop2_tracking rows on the reference generator alone, and the others are
design targets.

=================================  =======  ==========  =======  =======  ==============  ==============
Figure                             ff_cold  ff_hot_low  sf_cold  fs_cold  ss_cold_low_rc  ff_hot_high_rc
=================================  =======  ==========  =======  =======  ==============  ==============
settling_int1, ns (40 max)         19.9     22.7        33.3     27.8     28.3            28.9
settling_int2, ns (40 max)         14.9     19.3        35.5     26.4     32.5            43.6
int2 after p1, ns                  14.9     19.3        35.5     26.4     32.5            36.3
int2 after p2, ns                  12.1     10.9        26.8     11.3     23.1            43.6
int2 error when the ADC holds, mV  -0.024   -0.020      -0.014   -0.004   0.012           1.154
sample_lead, ns (2 min)            2.87     3.80        4.95     6.57     3.87            5.82
non-overlap gap, ns (1 to 3)       1.16     1.55        2.15     2.46     1.88            1.95
bottom-plate lag, ns (0.5 min)     0.55     0.58        0.98     1.02     0.78            0.85
phase edge, ns (0.5 max)           0.21     0.28        0.38     0.29     0.38            0.23
tgate worst Ron, Ohm               410      759         1717     846      1892            561
vtop1, V                           0.944    0.856       0.695    0.834    0.744           1.035
vtop2, V                           0.927    0.857       0.697    0.832    0.744           1.015
refgen current, uA                 173      112         54       77       68              166
vtop1 tracking, mV (3 max)         1.08     -0.29       -1.43    1.19     0.42            0.33
vtop2 tracking, mV (3 max)         -3.49    -0.14       -0.65    -3.31    -1.07           -0.24
ringamp int1 settling, ns          12.6     19.3        28.8     27.6     30.1            23.6
ringamp int2 settling, ns          20.3     16.4        27.2     19.5     22.4            65.0
ringamp int2 hold recovery, ns     14.5     14.6        28.3     17.8     17.3            43.5
ringamp int1 gain at +0.35 V, dB   64.9     50.7        69.4     63.9     67.0            54.3
ringamp int2 gain, lowest, dB      55.1     46.7        61.0     60.1     59.1            39.9
=================================  =======  ==========  =======  =======  ==============  ==============

Two cases miss at the crossings, and both are listed in the project's
pending list rather than mended:

- At ff_hot_high_rc, int2 takes 43.6 ns to recover from the ADC sampler's
  kick in p2 and leaves 1.15 mV when the ADC holds, so settling_int2 fails
  there. The ringamp bench shows the same case alone: int2's gain falls to
  39.9 dB to 41.6 dB and its hold recovery to 43.5 ns. At ff_hot, with low
  resistance and capacitance, int2 recovers in 20.2 ns. The miss predates
  this circuit's last two changes.
- At ff_cold and fs_cold, vtop2 sits 3.49 mV and 3.31 mV below int2's
  summing-node level on the reference generator's bench, against the 3 mV
  of the tracking rows at the locked corners. The whole filter was not run
  at the crossings for this figure.

The ringamp bench now finishes at the cold crossings too (design note
"Ringamp block bench stalls at ss_cold"). The function, response, noise,
offset, stability and startup benches were not run at the crossings.
