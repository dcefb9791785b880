int2 recovery from the ADC's kick
=================================

With each integrator's own replica on its top plates, the model's THD at
ss_cold read -62.8 dBc against the -70 dBc stretch goal (``signoff sim
signoff/filter.toml model --corner ss_cold``), and a run of the same block
decks at ss_hot read -64.5 dBc. The model's error tables showed the cause.
With int2's hold error set to zero the model read -96 dBc at ss_cold, so
the integrating phases leave almost nothing, and the whole distortion
comes from int2's output when the ADC holds.

That error has three parts. The ADC's switch injects charge onto its 2 pF
as it opens, from -3.7 mV to +2.9 mV over the swing at ss_cold. Driven from
an ideal source, that pedestal alone gives -83 dBc at ss_cold and -70 dBc
to -83 dBc at the other corners, so it is nearly linear. The output is
still short of its settled value when the ADC holds, by +1.2 mV at
-0.42 V and -1.5 mV at +0.48 V, with a step of about 0.5 mV between small
outputs of either sign: the recovery stops in the holding pair's dead zone
on the side it came from. The sampler also lags the moving output by up to
0.4 mV. The last two set the THD, -70.4 dBc on their own.

At ss_cold a rising output was the short one. Its recovery runs on the
slewing PMOS until that turns off, then on the weak holding PMOS with a
time constant of about 6.5 ns. At ss_hot a falling output ran short at the
negative end, on the 1 um slewing NMOS. Both slewing devices are set off at
rest by the outer resistors of the second-stage string, so int2's
ringamps now take their own string and slewing NMOS through new parameters
of the ringamp, whose defaults leave int1 unchanged. The table below gives
the design runs of the model bench's block decks and noise decks with the
parameters changed, THD in dBc and noise in uVrms. The noise is the
estimate before flicker was added, at ff_hot.

=========================================  ========  ========  =======  ======
int2's ringamp                             ss_cold   ss_hot    tt       noise
=========================================  ========  ========  =======  ======
first cut (lrsp 24, lrsn 10, wn5 1)        -62.7     -64.5              230.0
lrsn 16                                    -65.0                        209.2
wn5 2, lrsn 16                             -64.1     -76.9              216.7
wn5 2, lrsn 16, lrsp 16                    -64.0     -77.2              202.9
wn5 2, lrsn 16, lrsp 8                     -71.0     -73.1              198.8
wn5 2, lrsn 20, lrsp 8 (kept)              -70.3     -73.8    -71.1    192.0
wn5 2, lrsn 20, lrsp 5                     -73.3     -72.9    -71.0    195.5
holding pair twice as wide                                              259.0
=========================================  ========  ========  =======  ======

A shorter PMOS-side resistor leaves the slewing PMOS nearer conduction, so
a rising output finishes its recovery. A longer NMOS-side resistor keeps
the wider slewing NMOS off at rest, so the output stage's rest gm, which
sets the bandwidth of the noise that the ADC samples, falls at ff_hot. The
gain at mid-swing falls with the shorter string, to about 64 dB at
ss_cold, 55 dB at ss_hot and 44 dB at ff_hot, still far above the 100 that
the response rows need. The model, run at 200 kHz on the parameters that
the model bench wrote at ff_hot, reads -3.01 dB there.

The estimate with flicker noise then read 199.0 uVrms at ff_hot, and most
of int2's share was the flicker of its 8/1 input NMOS in the ADC's sample.
int2's ringamps now take int1's 16/2 input NMOS too, which the same design
runs read at -71.6 dBc (ss_cold) and -73.7 dBc (ss_hot). The model bench
gives the figures of the final sizes in the table below, with the command
``signoff sim signoff/filter.toml model --corner CORNER``.

==========  ==================  ===================
Corner      THD on the model    Before, dBc
==========  ==================  ===================
tt          -70.84 dBc          -72.5
ss_cold     -71.71 dBc          -64.6
ss_hot      -73.75 dBc          -69.4
ff_hot      -80.93 dBc          -72.9
==========  ==================  ===================

The before figures were read with vtop on int1's input inverter, whose
offset moved int2's swing. The settling bench with the clock at 55 % reads
int2 settled 35.95 ns after p1 at ss_cold (``signoff sim sweeps/duty.toml
settling_duty --corner ss_cold_duty55``), against 34.1 ns with the 8/1
input NMOS, so the larger input gate costs int2 about 2 ns there.
