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

The runs were made on 2026-12-21 on the circuit of commit 96303f4, with
int1 extracted. The sf_cold settling run was repeated on commit c4e1aa1
after the settling measure's phase guard was widened (design note "Settling
measure refused a long phase at sf_cold").

2 Results
=========

The figures are given in the table below. The settling rows and sample_lead
are locked rows, and the others are design targets.

=================================  =======  ==========  =======  =======  ==============  ==============
Figure                             ff_cold  ff_hot_low  sf_cold  fs_cold  ss_cold_low_rc  ff_hot_high_rc
=================================  =======  ==========  =======  =======  ==============  ==============
settling_int1, ns (40 max)         19.9     16.9        32.8     28.4     30.3            30.4
settling_int2, ns (40 max)         14.9     24.7        35.8     29.3     32.6            25.3
int2 error when the ADC holds, mV  -0.002   -0.016      -0.395   0.005    -0.006          -0.010
sample_lead, ns (2 min)            2.87     3.80        4.95     6.57     3.87            5.82
non-overlap gap, ns (1 to 3)       1.16     1.55        2.15     2.46     1.88            1.95
bottom-plate lag, ns (0.5 min)     0.55     0.58        0.98     1.02     0.78            0.85
phase edge, ns (0.5 max)           0.21     0.28        0.38     0.29     0.38            0.23
tgate worst Ron, Ohm               410      759         1720     846      1890            561
vtop, V                            0.925    0.835       0.692    0.822    0.739           0.998
refgen current, uA                 197      119         34       70       37              219
ringamp int1 settling, ns          not run  18.8        not run  not run  not run         23.2
ringamp gain at +0.35 V, dB        not run  50.8        not run  not run  not run         54.3
=================================  =======  ==========  =======  =======  ==============  ==============

Every locked row that these benches read is met at every crossing, so no
case needed mending. The ringamp block bench was run only at the two hot
crossings, because its first operating point fails at cold corners (design
note "Ringamp block bench stalls at ss_cold"); the whole-filter settling
bench covers the ringamps in their networks at the cold crossings. The
ringamp's gain at +0.35 V falls to 50.8 dB at ff_hot_low, under its 60 dB
design target, while the transistor THD row holds at the locked corners;
the function bench was not run at the crossings. Temperature and supply
crossings of the response, noise, offset, stability and startup benches
were not run.
