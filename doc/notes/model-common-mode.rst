Model common mode
=================

With the hold error read on the sampler, the model's THD at ff_hot was
-78.5 dBc against -71.2 dBc on transistors. A function run at ff_hot with
the integrator outputs probed showed the distortion in the loop itself,
not in the ADC: int2's output 10 ns before the ADC holds already had a
third harmonic of -72.5 dBc. It also showed both integrators' outputs well
above vdd/2, int1 by 148 mV and int2 by 114 mV, while the model kept every
output centred on vdd/2.

The top plates sample vtop, which is the trip point of a replica of int1's
input stage, while each summing node settles at its own ringamp's level.
The difference enters every integrating phase as common-mode charge, which
the CMFB balances only with the outputs shifted. int2's ringamp, with its
16/1 input PMOS, sits 25 mV to 60 mV from vtop. Cd also rests between
vtop and vcm in p2, since it shares its top plate with the CMFB's own half
unit, and so adds to int2's share. The shifted halves then swung past the
ends of the model's tables (0.3 V), which clamped them into a kink. With
the top-plate charge alone the model read -64.8 dBc at tt and -62.2 dBc at
ff_hot, 8 dB to 9 dB worse than the transistors, until the tables were
widened.

The model now takes vtop less each ringamp's summing-node level (top1,
top2) and the reference's vcm less vdd/2 from the block bench, puts that
charge into both charge equations with Cd in int2's share, and its tables
span 0.48 V each side of vcm (0.5 V for the gain). It predicts 154 mV and
99 mV of common mode at ff_hot against the 148 mV and 114 mV probed, and
its THD is within 1.7 dB of the transistors' at every corner
(``signoff sim signoff/filter.toml model --corner tt,ss_cold,ss_hot,ff_hot``).
