Settling judged against the value at the window's end
=====================================================

The settling bench took each phase's final value at the end of its window,
1 ns before the phase line or sample fell, and timed the last exit from
1 mV around it. An output still moving slowly then sat inside its own band
at the window's end and could never fail. At ss_cold the window from p2
rising to the ADC's hold is 39.6 ns, shorter than the 40 ns row, so int2
after p2 could not read over the limit at all. The 8 us run with a step and
a 150 kHz tone read 29.0 ns for int1, 35.6 ns for int2 after p1 and
37.2 ns for int2 after p2 (``signoff sim signoff/filter.toml settling
--corner ss_cold``).

The bench now stops the clock after each judged edge, using the harness's
hold windows, so the output runs on to its settled value. The clock is held
high after the p1 edge at 4.96 us and low after the p2 edge at 5.31 us,
both with every output near full scale after a full-scale differential
step at 3 us. The settled value is the mean over the last 50 ns of the
hold, which must itself lie within 1 mV. The settling time runs from the
phase edge to the last exit from the band, measured on through the hold,
so a slow output reads its true time. Each edge's window is the median of
the running phases before the hold. An output still outside the band when
its window ends reads its true time plus the window's shortfall from the
row's limit, so it reads over the limit even where the window is shorter.

The same command then gave 29.0 ns for int1, 33.3 ns for int2 after p1 and
43.7 ns for int2 after p2. After p2 the ADC sampler kicks voutp down by
131 mV, and voutp recovers through the output PMOS. It is 1.9 mV short of
its settled value when the ADC holds, still rising at 0.32 mV/ns, and
enters the 1 mV band 43.3 ns after p2 rises. The run takes 31 s of CPU,
against 52 s for the old one.

The ringamp's gated slewing pair (see "Slewing pair ringing in the light loops") later
brought int2 back under the row at every corner.
