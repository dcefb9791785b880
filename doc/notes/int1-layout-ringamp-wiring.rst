int1 layout slowed by the ringamp's inner wiring
================================================

The first drawn int1 ran every net, the ringamp's x1, xn and xp included,
through met2 stubs to one met3 bus above the device rows, with the array's
channel tracks at 0.4 um spacing. On its extracted netlist int1 settled in
45.6 ns at tt against 16.2 ns on the schematic, with 2 mV of ringing after
the integrating edge (``signoff sim signoff/int1.toml int1_settling --corner
tt``, and the same with ``--schematic``). The extraction showed 70 fF on x1,
35 fF on xn and 17 fF from the summing node to x1, which the input inverter's
gain multiplies, and 153 fF between outp and outn from adjacent tracks.

The ringamp's inner nets now run on three met3 tracks of their own between
the nfet and pfet rows, and in each array channel the P tracks, a vss track
and the N tracks follow in that order at 1.0 um spacing. x1 fell to 21 fF,
the summing node to x1 to 4 fF, outp to outn to 73 fF, and the same bench
gave 21.6 ns.
