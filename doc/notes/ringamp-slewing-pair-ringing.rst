Slewing pair ringing in the light loops
=======================================

The first slewing pair (nfet_01v8_lvt 2/0.5 and pfet_01v8_lvt 6/0.5) was
driven from the ends of the second-stage string with only about 4 kOhm
between its gates and those of the holding pair. At rest it still carried
4 uA to 5 uA with 3.7 times the holding pair's gm, so the output pole was no
longer dominant. int1 settled as an underdamped loop with a 6 ns period
(39.3 ns to 1 mV), the reset network rang at 396 mV peak to peak and int2's
hold after the ADC sampler opened sat in a 185 mV limit cycle.

Two changes stopped it. The outer resistors of the string were raised to
about 9 kOhm on the NMOS side and 22 kOhm on the PMOS side, which puts the
slewing gates 0.2 V and 0.5 V further off than the holding gates at rest.
The slewing pair is also switched off in reset and while int1 holds, by a
series switch on each side driven from nor(idle, rst) in the integrator
core. The reset ring then fell to 0.0015 mV and int2's hold ring to
0.49 mV. A slewing NMOS of 2.5 um instead of 2 um brought int2 to 28.5 ns
but rang at 1.2 mV in that hold, so 2 um was kept.

All figures came from ``signoff sim signoff/filter.toml ringamp --corner
ss_hot``.
