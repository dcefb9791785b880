vcm pulled by its switched plates
=================================

vcm is a res_high_po divider of two 90 um legs, about 45 kOhm seen from
vcm at tt, decoupled to both rails. The CMFB and damping plates of both
integrators, 2 pF in all, are switched between the outputs and vcm at
10 MHz. With the top plates on another amplifier's trip point the output
common mode sat far from vcm, and the plates brought a DC current that the
decoupling cannot hold off. The start-up bench read vcm 52.5 mV above
vdd/2 at ff_hot, averaged over the whole clock periods from ready to the
end of the run (``signoff sim signoff/filter.toml startup --corner
ff_hot``).

With each integrator's own replica on its top plates (design note "Top
plates sampling another amplifier's trip point"), the same command read
vcm at +8.9 mV and the output common mode at +10.1 mV. A 7 us run of the
whole filter at ff_hot with a 0.3 V differential DC input, cut from that
bench and saving the references and both integrators' outputs, read vcm
at +10.2 mV, int1's output common mode at +20.5 mV and int2's at +8.9 mV
over the last microsecond. The plates' share of that is about 1 mV, so most
of the current into vcm comes from the charge that the vcm switches
themselves move each cycle.

The legs are now a quarter as long, about 21 kOhm each and 43 uA at tt.
The same 7 us run then read vcm at +1.9 mV, int1's output common mode at
+10.1 mV and int2's at +2.6 mV, so the error scales with the divider's
resistance as a current would. The divider costs 32 uA more at tt.
Shorting Cd's bottom plates P to N in hold would halve the switched
plates, but it changes the common-mode loop of int2 and was not needed.
