Function bench time kept at its 1 ns step
=========================================

The function bench is the longest run of CI: 765 s of CPU at tt and 941 s
at ss_cold for its 60 us (``signoff sim signoff/filter.toml function
--corner tt``, and at ss_cold, on commit 957d9d1). Its time was traced on
6 us copies of the deck that signoff wrote, run by ngspice alone with
``rusage all``. At tt such a run takes 10,696 time points, 178 a clock
period, and 45,443 Newton iterations, 4.25 a point, with 14 % of the points
rejected and 70 % of the analysis time in device evaluation. About 80
points a period are the 1 ns cap in the stretches after settling, and about
75 fall within 10 ns of each clock edge, where the phase lines switch and
the ringamps slew. Without the two ADC samplers the run takes 9 % fewer
iterations. With sources in place of the co-simulated sequencer it takes
the same number.

Each setting below was compared on the held differential output from 2.5 us
to 6 us against a converged run (0.5 ns cap, reltol 1e-4), given as the
largest difference.

=========================  ==========  ==============  ===========
Setting                    Corner      Iterations      Held error
=========================  ==========  ==============  ===========
1 ns cap (the bench)       tt          45,443          16.5 uV
2 ns cap                   tt          35,519          41.6 uV
5 ns cap                   tt          32,413          58.8 uV
10 ns cap                  tt          32,348          47.6 uV
1 ns cap (the bench)       ss_cold     54,198          29.6 uV
5 ns cap                   ss_cold     39,200          173.0 uV
5 ns cap, chgtol 1e-16     ss_cold     84,506          36.1 uV
5 ns cap, trtol 3          ss_cold     74,737          152.8 uV
=========================  ==========  ==============  ===========

Gear integration doubled the time points, bypass moved the held outputs by
1.9 mV, and abstol 1e-10, itl4 40 and rshunt 1e15 changed nothing. trtol 14
with a 5 ns cap let the outputs run away by 35 mV.

The error of a wider cap is not a gain error alone. The whole 60 us bench
at ss_cold with a 5 ns cap took 620 s and read -74.79 dBc of THD and
0.0540 dB of gain, against -73.34 dBc and 0.0510 dB with the 1 ns cap. The
function bench therefore keeps its 1 ns cap. The cap was widened to 5 ns
in three benches whose figures moved by a small part of their margin:

- The offset bench, whose input is at DC: mismatch samples 1 and 2 at tt
  read 0.6555 mV and -0.9164 mV against 0.6554 mV and -0.9173 mV, in about
  85 s of CPU each against 105 s.
- The model bench's whole-filter run at 2 MHz: its attenuation at ss_cold
  moved from 38.892 dB to 38.883 dB, against the 1 dB agreement row.
- The response bench: at ss_cold its gain at 200 kHz read -2.9556 dB
  against -2.9642 dB and its attenuation at 2 MHz 38.912 dB against
  38.921 dB, a change of 0.009 dB against the 0.43 dB margin of the gain
  row, in 286 s of CPU against 388 s.

The probes of the table ran without signoff's start-up file, which sets ngspice's HSPICE
compatibility; the full-length runs and the offset samples ran with it.
