int1 layout twins that reach both halves
========================================

The first mirrored int1 placed each net on the same bus level as its twin.
LVS then failed with outp and outn shorted (``signoff run
signoff/int1.toml --only drc,lvs``). Each half held the switch from its own
cross unit to the other half's output, so both outputs reached both halves
and their twin tracks overlapped at the centre line.

Giving such twins two levels cleared LVS, but the net on the higher level
had longer stubs and other neighbours. ``make balance`` then read outp
2.45 fF under outn and cinbotp 2.60 fF under cinbotn, over the 2 fF limit.
The split bottom-plate shorts added 5.3 fF between cinbotn and p2d against
0.6 fF for cinbotp, because the nfet of a short is drawn in one half only
and its gate stub rose beside its drain.

Three changes brought every pair within the limit. The switch from the
other half's cross unit to this half's output is now drawn in this half, so
outp and outn stay on their own sides and share a level. The twins that
still reach both halves (cinbot, cfbbot and cross) are split at the centre
line and cross there, P on met2 and N on met4, so each keeps the same
levels and neighbours as its twin. The shorts' devices are drawn as two
fingers with the gate stub 2 um off the last column. The worst pair is now
sum at 1.16 fF, and the worst coupling 0.99 fF (sump and sumn to vss).

The offset bench (``signoff sim signoff/filter.toml offset_systematic
--corner ff_hot``) read -0.020 mV both on the layout with two levels for
such twins and on the final one, so these differences of the outputs and
bottom plates did not move the offset. They are mended all the same, so that
the balance check holds every pair to 2 fF.
