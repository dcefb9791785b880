Delayed phases lagging too far at ss_cold
=========================================

The first clkgen lagged p1d and p2d by 2.1 ns to 2.4 ns at ss_cold, and the
non-overlap gap, which adds the latch release delay to the lag, reached
4.6 ns. The lag RC (26 kOhm, 40 fF) had been sized from the MIM alone, while
the buffer driving it and the receiver loading it roughly doubled the delay.

With 18 fF the lag fell to 1.26 ns on rising phase edges but stayed at
1.54 ns on falling ones, above the 1.5 ns limit. The receiver, a 0.5 um /
1 um inverter, trips well below mid-supply at ss_cold, so the falling RC
ramp takes longer to reach it. The extra inverter in front of the RC was
removed so that the fan-out stage drives it directly, the receiver ratio was
raised to 1:3 and a 2 um / 4 um inverter restores the edge. The lag is now
1.17 ns to 1.21 ns at ss_cold and the gap 2.53 ns. All runs were
``signoff sim signoff/filter.toml clkgen --corner ss_cold``.
