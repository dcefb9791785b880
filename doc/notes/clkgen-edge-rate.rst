Clock line edges too slow at ss_cold
====================================

The first clkgen drove each 0.4 pF phase line with a 6 um / 12 um inverter
fed from 1 um / 2 um pre-drivers. At ss_cold the rising edges took 0.58 ns to
0.62 ns from 10 % to 90 %, above the 0.5 ns limit, because the standard pfet
is weakest at 1.62 V and -40 C. The line drivers were widened to 8 um / 20 um
and the fan-out stage, pass gates and pre-drivers to 2 um / 4 um. The worst
edge is now 0.38 ns at ss_cold. Both results came from
``signoff sim signoff/filter.toml clkgen --corner ss_cold``.
