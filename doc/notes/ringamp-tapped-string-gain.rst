Gain lost to the tapped second-stage string
===========================================

With the holding pair on inner taps of the second-stage string, the gain in
unity feedback at ss_hot fell from 73.1 dB, 72.0 dB and 68.6 dB (mid-swing,
-0.35 V, +0.35 V) to 63 dB to 67 dB at mid-swing and 57.6 dB to 61.9 dB at
+0.35 V, depending on the taps. The second-stage NMOS has about twice the gm
of the PMOS, so the NMOS end of the string moves most and the holding gates
see 0.7 to 0.85 of that swing. The longer string also carries less current.
A larger PMOS in the second stage (5/0.75) brought the two ends closer but left the
slewing PMOS further off and slowed int2 to 35.8 ns. Longer load resistors
(80 um) made the reset loop ring at 2.4 mV. With the second-stage drains on
the inner nodes and the loads on the outer ones (about 37 kOhm and 22 kOhm
between), the holding gates saw the whole swing and the gain rose to
68.4 dB, 68.3 dB and 67.0 dB, but the hold and reset loops rang at 31 mV and
38 mV. The taps are part of what keeps the holding loop stable.

The holding pair was lengthened to L = 1.4 um at lower W/L, and the NMOS-side
tap was cut to about 9 kOhm. The gain is now 65.6 dB, 65.1 dB and 60.6 dB,
only 0.6 dB above the 60 dB requirement at +0.35 V, and the other corners
have not been run. All runs were ``signoff sim signoff/filter.toml ringamp
--corner ss_hot``.
