Top plates sampling another amplifier's trip point
==================================================

The top plates of both integrators sampled vtop, the trip point of a
shorted copy of int1's input inverter and clamp. Each summing node settles
instead where its own whole ringamp puts its output at vcm, which differs
by the second stage's offset over the first stage's gain of about 10, and
int2's ringamps have a smaller input PMOS than int1's. The model bench read
vtop 3.0 mV (int1) and 25.2 mV (int2) below the summing nodes at ss_cold
(``signoff sim signoff/filter.toml model --corner ss_cold``), and the
review read 25 mV to 60 mV for int2 over the corners. The common-mode
charge moved the output common mode 119.2 mV above vdd/2 at ff_hot, with
vcm itself 52.5 mV high (``signoff sim signoff/filter.toml startup
--corner ff_hot``).

The reference generator now holds one replica a integrator, each a whole
ringamp with the parameters of that integrator's ringamps, in unity
feedback with its slewing pair on as while integrating, and decoupled by
4 pF. Its input sits at its own trip point, which differs from the level
that puts the output at vcm by (vdd/2 - vtop)/A. A design deck of both
ringamps against both replicas read under 0.1 mV at every corner, against
2.5 mV at ff_hot with the slewing pair off. A 0.3 V step through 1 pF onto
either reference left no ringing at any corner.

The same model command now reads 0.02 mV (int1) and 0.02 mV (int2), and
the start-up bench reads an output common mode of +10.1 mV at ff_hot with
vcm at +8.9 mV. The model's THD at ss_cold moved from -64.6 dBc to
-62.8 dBc, because the old offset had shifted int2's swing away from the
end where its recovery from the ADC's kick fell short (design note "int2
recovery from the ADC's kick").

The replicas cost current. Each draws what one ringamp draws, 134 uA at
tt and about 250 uA at ff_hot, so the reference generator now takes
about 320 uA at tt with the divider of "vcm pulled by its switched
plates", against a budget of 40 uA. The supply row still holds with room.
Replicas scaled down in width would draw less but no longer share the
ringamp's narrow-width threshold and mismatch, and the holding NMOS is
already at the kit's minimum width.

The replicas were later cut to a fifth and a third of the ringamp's input
current, with sizes chosen for their tracking at the four corners (design
note "Top-plate replicas within the generator's budget").
