Replica inverter over the refgen current budget
===============================================

refgen draws 98.8 uA at tt against a budget of 40 uA. The vcm divider takes
about 10 uA and the vtop replica the rest, because an exact copy of the
ringamp input inverter (nfet_01v8 8/1, pfet_01v8_lvt 32/2) conducts its full
trip-point current when shorted. It was shown by
``signoff sim signoff/filter.toml refgen --corner tt``. The same command
gives 27.8 uA at ss_cold and 194 uA at ff_hot.

The replica was left an exact copy, because the ringamp and the replica must
stay equal. Two fixes are open. A replica with both widths divided by four
at the same lengths would draw about a quarter of the current at nearly the
same trip point, but it would then differ from the ringamp in width effects
and mismatch. A lower input-stage current in the ringamp itself would lower
both figures together.

The inverter replica was later replaced by one whole ringamp a integrator
(design note "Top plates sampling another amplifier's trip point"), and
the vcm divider was made four times stiffer (design note "vcm pulled by
its switched plates"). ``signoff sim signoff/filter.toml refgen --corner
tt`` now reads 319 uA, against the same 40 uA budget. The whole filter
stays inside its 1.5 mA supply row, but the budget of the reference
generator is no longer met.

The replicas were later cut in current, and the generator draws 112 uA at
tt within a budget of 120 uA (design note "Top-plate replicas within the
generator's budget").
