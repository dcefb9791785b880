int1 layout DRC slips of the mirrored redraw
============================================

The first mirrored int1 failed DRC (``signoff run signoff/int1.toml --only
drc,lvs``) on two counts. The met3 pads that join a met4 bottom-plate track
to its met2 spine, and a met2 spine to its met4 drop, were 0.4 um square,
0.16 um2 against the 0.24 um2 minimum of m3.6 (40 places in KLayout, 120 in
Magic). The tap rows' last contacts also stuck out of their li and met1
(ct.4, m1.4, licon.1), because the contacts were stepped from the left end
and the new width left less than a contact's margin at the right end.

The pads are now 0.5 um square, and the tap contacts are centred on the row
with at least 0.4 um to either end. The same command then reported no
violation and a match.
