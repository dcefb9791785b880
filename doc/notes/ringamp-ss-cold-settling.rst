Ringamp too slow at ss_cold
===========================

At ss_cold the ringamp settles int1 to 1 mV in 37.9 ns and int2 in 55.0 ns,
against 30 ns, and leaves -152 uV at the int1 input when approached from
below, against 0.1 mV. This was shown by
``signoff sim signoff/filter.toml ringamp --corner ss_cold``. Both slow cases
are rising outputs, where the 1.2/1 pfet_01v8_lvt output device gives little
current at 1.62 V and -40 C.

It is not fixed. A wider output PMOS (1.6 um or 2 um) brings ss_cold int1
under 30 ns, and a 0.7 um output length brings int1 to 24 ns and int2 to
35 ns, but each makes the reset network ring at 8 mV to 33 mV at tt or
55 mV to 78 mV at ss_cold, in scratch sweeps of the block bench's networks
that are not kept in the repository.

The gated slewing pair (see "Slewing pair ringing in the light loops") took its place.
The whole-filter settling bench reads int1 and int2 under 40 ns at ss_cold
since then, with the figures in the design review table.
