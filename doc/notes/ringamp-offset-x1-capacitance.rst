Larger matching devices ringing through x1
==========================================

To bring the trip-point sigma under 1.0 mV, the x1 clamp and the second
stage were first made four times the area at the same W/L (clamp 1/2 and
2/2, second stage 2/1 and 4/1), together with a holding pair at L = 1.5 um.
The budget fell to 0.95 mV, but the holding and reset networks rang at
7.0 mV and 11.6 mV peak to peak and int2 took 33.9 ns. The larger devices
added about 9 um2 of gate area to x1, whose pole sets the phase margin of
the light loops. A weaker clamp (0.8/2.5 and 1.6/2.5, first-stage gain 20) also lowers the
budget, to 0.93 mV, but rang at 6.8 mV to 14.6 mV.

The clamp was kept at four times the area and the second stage was set to
2.25 times (1.5/0.75 and 3/0.75). The budget is 0.97 mV and the loops are
quiet at ss_hot. The input inverter carries 0.89 mV of it, so further gains
must come from the input devices. All runs were
``signoff sim signoff/filter.toml ringamp --corner ss_hot``.
