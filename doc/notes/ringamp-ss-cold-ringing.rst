Ringamp rings at ss_cold in hold and reset
==========================================

With the x1 clamp and the weak output pair, tt met every figure but the
holding and reset networks rang at 35 mV to 170 mV peak to peak at ss_cold,
unless R_B was made so large that the int1 residual failed. At ss_cold the
second-stage devices carry about 10 uA in saturation, so the second-stage gain
rose to about 40 and its pole fell to 75 MHz to 90 MHz. A res_high_po of about 56 kOhm from xn to vss and another from xp to
vdd hold that gain between 3 and 6 at every corner, and R_B was then cut to
about 12 kOhm to restore the output drive. Hold and reset ringing is now
below 0.1 mV at ss_cold, as shown by
``signoff sim signoff/filter.toml ringamp --corner ss_cold``. The sweeps
that led there were scratch decks, not kept in the repository.
