Ringamp rings rail to rail in hold and reset
============================================

The first ringamp had no x1 clamp, an output pair of nfet_01v8_lvt 8/0.35 and
pfet_01v8_lvt 16/0.35, and R_B of about 16 kOhm. In the block bench it rang
at 1.5 V peak to peak in the holding and reset networks and drew 773 uA in
int1, as shown by ``signoff sim signoff/filter.toml ringamp --corner tt``.

The input inverter must be large for matching, so its own gain is near 128
and its output pole sits near 35 MHz, while the output pair could slew about
1 V/ns into the light loads. Raising R_B to several hundred kOhm or using
standard-Vt output devices did not stop it in scratch decks. The fix was a
diode-connected LVT pair on x1, which holds the first-stage gain between 10
and 13 with its pole above 200 MHz and clips the x1 swing, together with a
much weaker output pair (0.42/1 and 1.2/1). Both ringing figures then fell
below 1 mV at tt in scratch sweeps, which are not kept in the repository.
