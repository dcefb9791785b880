Noise estimate from 1 mHz
=========================

The noise estimate now takes each ringamp's spectrum from 1 mHz, about
17 minutes of observation, to 10 GHz, so the 0 to 5 MHz row and the figure
up to 20 kHz are judged from 1 mHz. Every figure is printed from 1 Hz as
well, and the flicker noise below 1 mHz is printed as offset drift. With
``signoff sim signoff/filter.toml noise --corner ff_hot --out
build/noise_ff_hot`` at eeced69 the estimate reads 204.6 uVrms at ff_hot,
against 191.4 uVrms from 1 Hz, so the 200 uVrms stretch goal is missed
there. The noise row (300 uVrms) holds at every corner.

The review had put the row at 198.3 uVrms at ff_hot by extending each
spectrum below 1 Hz as 1/f. The simulated summing-node spectra fall faster
than that at low frequency: the exponent of the ringamp terms' output
density from 1 mHz to 10 mHz is 1.18 to 1.19 at every corner. That is
near the kit's flicker exponent of 1.2 for nfet_01v8_lvt (the x1 clamp's,
second stage's and output devices' NMOS), against 0.84 for the input NMOS
and 0.88 for the LVT PMOS, so the LVT NMOS devices' flicker dominates
there. Most of
the increase is int1's flicker, whose part below 1 MHz rises from 63.8 to
96.4 uVrms at ff_hot. int2's flicker still cancels in the ADC's sample of
int2 holding, so the pair of int2's terms is unchanged.

The .noise deck keeps its DC path of 1 TOhm from summing node to output.
Below about 30 mHz that resistor, not the feedback capacitor, sets the
divider between the two nodes, so the output over summing-node ratio from
which the held capacitance and the hold ratio are read is taken from 1 Hz
up. The summing-node spectrum itself is not moved: with 1e15 Ohm in a copy
of int1's deck at ff_hot it changed by 0.05 % at 1 mHz.

The stretch goal is not met again in this change. The levers are the
flicker of int1's LVT NMOS devices, whose exponent the spectra follow, and
int2's capacitor scale (design note "Noise stretch goal").

The second-stage NMOS of int1's ringamps, later drawn at four times its
area, brought the estimate at ff_hot to 195.7 uVrms (design note "int1's
second-stage NMOS for flicker").

The terms at each corner are given in the table below, in uVrms, each from
1 mHz and then from 1 Hz, with ``signoff sim signoff/filter.toml noise
--corner CORNER --out build/noise_CORNER`` at eeced69. Every corner runs at
125 C, so ss_cold and ss_hot give the same figures.

==================================  =============  =============  =============
Term, uVrms                         tt             ss_cold        ff_hot
                                                   and ss_hot
==================================  =============  =============  =============
kT/C of int1                        70.1 / 70.1    65.6 / 65.6    75.2 / 75.2
kT/C of int2                        98.1 / 98.1    91.8 / 91.8    105.2 / 105.2
int1's ringamps                     103.8 / 85.7   88.2 / 74.8    122.9 / 99.4
int2's ringamps, integrating        62.1 / 50.9    61.6 / 57.2    78.9 / 56.7
int2 holding, sampled by the ADC    95.2 / 88.3    106.3 / 103.8  110.1 / 95.5
int2's two terms together           95.6 / 95.6    115.4 / 115.4  100.0 / 100.0
up to 20 kHz (noise_20k_uvrms)      80.6 / 55.3    68.4 / 49.9    94.8 / 61.3
0 to 5 MHz (output_uvrms)           185.6 / 176.1  183.9 / 177.9  204.6 / 191.4
==================================  =============  =============  =============

Below 1 mHz the same power law gives the drift in the table below, the
flicker noise referred to the input in the decade from 0.1 mHz to 1 mHz
(input_drift_per_decade_uvrms). With an exponent of 1.19, each decade
further down holds about 1.24 times the rms of the one above.

==================================  =============  =============  =============
Figure                              tt             ss_cold        ff_hot
                                                   and ss_hot
==================================  =============  =============  =============
exponent (drift_exponent)           1.188          1.182          1.192
drift per decade, uVrms             50.09          39.30          62.50
==================================  =============  =============  =============
