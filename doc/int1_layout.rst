======================
Layout of int1
======================

1 Floorplan
===========

int1 is drawn by ``layout/int1.py`` with klayout.db shapes only, and the
same script writes ``build/gds/int1.gds`` and the plot below
(``make layout``). Device sizes are named constants at the top of the
script. The P half lies left of the centre line and the N half right of it,
each drawn as the mirror image of the other. From the bottom up the block
holds the ringamps' res_high_po resistors, the device rows (ptap, nfets, the
ringamps' inner tracks, pfets in one nwell, ntap), a met3 bus and the
capacitor array.

Each ringamp starts at the centre line, so both input inverters form a
matched pair there. Its pfets are packed in the upper row and its nfets in
the lower row, each row in its own order, and the five resistors stand below
the nfet row next to the second stage. A source on vss or vdd runs on met1
straight to its tap row wherever it clears the gate contact, so most
devices need no supply stub. An nfet or resistor is moved outward until its
met2 stubs clear the pfet stubs they would meet, because a stub to the bus
rises past the pfet row. The input pfet (32/2) is drawn as four 8/2 fingers and the
slewing switch pfet (16/0.35) as two 8/0.35 fingers, each in one diffusion
with shared source and drain columns and one gate contact. The resistor
string is drawn as three resistors (24 um, 12 um and 10 um, as in
``spice/ringamp.spice``) and the two 60 um loads, each standing below the
strip with its supply end at the bottom.

Every inner net of a ringamp (x1, xp, xn, xps, xns, sn and sp) runs on its
own met3 track between the nfet and pfet rows, on four levels shared by nets
whose spans do not meet.

Outward of the ringamp come its 14 transmission gates and the slew logic.
The top-plate switches are placed first, then the reset switch, then the
bottom-plate switches, with the input and feedback port switches and the
bottom-plate short furthest out. No bottom-plate net then has a stub next to
a summing-side stub. The slew logic (slew = nor(p2b, rst) and its inverse
slewb) is split between the outer ends, the NOR gate in the P half and the
inverter in the N half.

The bus gives each net one met3 level, shared by nets whose spans do not
meet. A vss track runs between two levels unless both carry only supplies,
clocks, vcm or vtop, and every such shield is tied to the vss level by met2
beyond both ends of the bus. The slew nets take the levels next to vss and
vdd, far from the summing-node levels.

.. image:: int1_layout.png

2 Capacitor array
=================

The array holds 10 rows of 12 unit cells inside a ring of dummies, 168 units
of cap_mim_m3_1 at 7.75 um by 7.75 um, on a column pitch of 10.95 um. Each
type takes groups of four places mirrored about the centre line and the
centre row, with P and N alternating, so the P and N units of each type
share one centroid. The odd units (one CA pair, own and cross) take the two
centre rows. The units of each half are listed in the table below.

======================  =====  ==========  ============
Capacitor               Units  Top plate   Bottom plate
======================  =====  ==========  ============
CA                      45     sump        outp
output load             4      outp        vss
Cin                     4      cintopp     cinbotp
Cfb                     4      cfbtopp     cfbbotp
own (damping and CMFB)  1      topp        ownp
cross (CMFB)            1      topp        crossp
======================  =====  ==========  ============

Bottom plates (met3) face the drivers and top plates (met4) the summing
nodes. The 50 dummies have both plates on vss. They are then shorted
devices, which the LVS match drops, so the schematic needs no dummy entry
and the extracted netlist carries them only as capacitance to vss.

Between two rows runs a channel. From the bottom up it holds a vss track on
met4, the met4 tracks for the bottom plates of the row below, a vss track on
met3 and met4, the met3 tracks for the top plates of the row above and a vss
track on met3. Within each part the tracks are grouped by half and by plate
side (the load's outp counts as a bottom-plate net), with a vss track
between two groups. Top-plate tracks run left to met4 spines and
bottom-plate tracks right to met3 spines, and each spine field holds a vss
spine between two groups and one next to the array. Between two neighbouring
units a vss strip runs on met3 from the row up to the channel's middle track
and on met4 down to the middle track below. Each strip then crosses only
tracks of the other layer. The 10.95 um pitch leaves 1.2 um from each
bottom plate to the met3 strip, as capm.2b and capm.11 require.

A unit's stubs still cross the tracks of the other half's groups that lie
between the unit and its own track, and these crossings leave the summing
nodes coupled to each other and to the other half's output (section 3).

3 Results
=========

The results are given in the table below. The size comes from ``make
layout``, and the DRC, LVS and extraction rows from ``signoff run
signoff/int1.toml --only drc,lvs,pex``.

==========================  ==============================
Item                        Result
==========================  ==============================
Size                        209.9 um x 452.3 um, 94933 um2
DRC (KLayout and Magic)     no violation
LVS                         108 devices and 20 ports match
Extracted wiring            5002 fF, capacitance only
Settling at tt, extracted   not measured on this layout
==========================  ==============================

The previous layout measured 259.6 um x 384.3 um (99745 um2) and 4088 fF of
wiring. The wiring rose because of the vss shields, which add 68 fF to
81 fF to each summing node and about 95 fF to each output, nearly all to
vss.

The filter's gain at 200 kHz was measured once, with ``signoff sim
signoff/filter.toml response --corner tt`` on commit 89131f4, in which the
extracted int1 stands in the filter. That commit holds the array, bus and
switch order described here but not yet the supply sources tied to the tap
rows. It gave -2.897 dB (limit -3.5 dB to -2.5 dB), against -2.88 dB on the
schematic in ``README.md``. The gain at 20 kHz (the function bench) was not
run on either layout.

The largest couplings between the halves are compared in the table below,
each the sum of the Cw lines of one net pair in the netlist written by the
same extraction. The "before" column is the layout of commit a358bad.

=================  ========  =======
Net pair           Before    After
=================  ========  =======
outn, outp         73.0 fF   5.2 fF
sump, sumn         47.6 fF   5.0 fF
outn, sump         31.6 fF   1.2 fF
outp, sumn         28.4 fF   1.4 fF
cfbbotp, cinbotn   14.0 fF   0.7 fF
v2p, vinn          13.8 fF   0.1 fF
cinbotp, outn      13.8 fF   1.0 fF
outp, vinn         13.5 fF   0.2 fF
cintopp, outn      12.8 fF   0.3 fF
cfbtopp, cintopn   12.5 fF   0.5 fF
cfbtopp, topn      11.6 fF   0.4 fF
cfbbotp, cintopn   11.2 fF   0.2 fF
cfbbotp, topn      9.9 fF    0.1 fF
crossp, sumn       9.5 fF    0.3 fF
=================  ========  =======

Every other pair of a node of one half and a top-plate or summing node of
the other half is under 1 fF, and so is every pair of a bottom-plate net and
a top-plate net of another capacitor. The pairs of a switch's own terminals
(cfbbotp and v2n 10.6 fF, crossn and outp 6.5 fF) lie across that switch
and are left out of the table.

The extracted wiring capacitance of the ringamp's inner nets is given in the
table below (P half, total to all other nets, from the same extraction). The
N half is within 1.2 fF of it.

============  ========  =======
Net           Before    After
============  ========  =======
x1            21.2 fF   18.0 fF
xp            9.5 fF    8.9 fF
xn            10.5 fF   9.4 fF
xps           12.8 fF   11.8 fF
xns           13.2 fF   11.9 fF
sp            9.2 fF    6.5 fF
sn            4.9 fF    5.4 fF
============  ========  =======

Of the 18.0 fF on x1, 5.3 fF goes to vss, 5.1 fF to the summing node and
3.0 fF to vdd. The resistor string's nets (xp, xn, xns and xps) stay at
9 fF to 13 fF. Their lower ends are reached by met2 runs up to 41 um long
(xp, from the 24 um resistor), but taking those runs up on met4 or doubling
the resistor pitch moved each of these nets by under 1.5 fF in the same
extraction, so neither was kept. None of these nets is yet below the 4 fF
(8 fF for x1) targeted for them.
