int1 layout gain error from coupling between the halves
=======================================================

With the layout of commit a358bad the filter's gain at 20 kHz came out
0.28 dB to 0.41 dB over the four corners with the extracted int1, against
0.05 dB to 0.13 dB on the schematic. The extraction (``signoff run
signoff/int1.toml --only drc,lvs,pex``) showed 9 fF to 14 fF between bottom
plates of one half and top plates of the other, for example cfbbotp to
cintopn 11.2 fF and cfbbotp to topn 9.9 fF. The top plates reach the other
half's summing node in p2, so that charge acts as an error of about 4 % on
Cfb and so on the DC gain Cin/Cfb. The summing nodes and outputs were
coupled too (outp to outn 73 fF, sump to sumn 47.6 fF, outn to sump
31.6 fF), and so were the ports (v2p to vinn 13.8 fF, outp to vinn
13.5 fF).

Most of it came from long parallel runs. In each array channel the P
bottom-plate tracks lay next to the N top-plate tracks, and the lowest
bottom-plate track ran just above the top plates of the row below. The
spines of both halves stood side by side, and so did the bus levels.
Neighbouring units of the interleaved array faced each other across the
1.6 um gap. In the strip the bottom-plate short of the N half sat next to
its cfbtopn to sumn switch.

Each channel, spine field and bus now carries a vss track between any two
groups of tracks that differ in half or plate side, and at both edges of
each channel. A vss strip runs between neighbouring units, on met3 and met4
at different heights so that it crosses only tracks of the other layer. The
met3 strip needs 1.2 um from each bottom plate, so the column pitch grew
from 9.35 um to 10.95 um. The switches are ordered so that top-plate and
bottom-plate switches form separate groups. The same extraction then gave
0.1 fF to 0.2 fF for the bottom-plate and port pairs above, outn to sump
1.2 fF, outp to sumn 1.4 fF, outp to outn 5.2 fF and sump to sumn 5.0 fF.

What is left comes mostly from the stubs of one half's units crossing the
other half's tracks in the same channel. With two metal layers in a channel
that crossing cannot be avoided, and narrowing the stubs to 0.34 um only
took sump to sumn from 5.3 fF to 4.9 fF. Only the response bench was run
on the shielded layout (``signoff sim signoff/filter.toml response --corner
tt``, on commit 89131f4), giving -2.897 dB at 200 kHz against -2.88 dB on
the schematic. The gain at 20 kHz over the corners was not measured again.
