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
ringamps' inner tracks, pfets in one nwell, ntap), a met3 bus with one track
for each net, and the capacitor array. Both input inverters sit next to the
centre line as a matched pair, followed outward by the rest of each ringamp,
its five resistors, its 14 transmission gates and the slew logic.

The slew logic (slew = nor(p2b, rst) and its inverse slewb) is split
between the outer ends, the NOR gate in the P half and the inverter in the
N half. Its nets take the bus tracks next to vss and vdd, far from the
summing-node tracks, so that each of them couples under 1 fF into sump and
into sumn.

Every inner net of a ringamp (x1, xp, xn, xps, xns, sn and sp) runs on its
own short met3 track between the nfet and pfet rows, on four levels shared
by nets whose spans do not meet. The ringamp's input pfet (32/2) is drawn
as four 8/2 fingers and the slewing switch pfet (16/0.35) as two 8/0.35
fingers. The resistor string is drawn as three resistors (24 um, 12 um and
10 um, as in ``spice/ringamp.spice``) and the two 60 um loads, each
standing below the strip with its supply end at the bottom.

.. image:: int1_layout.png

2 Capacitor array
=================

The array holds 10 rows of 12 unit cells inside a ring of dummies, 168 units
of cap_mim_m3_1 at 7.75 um by 7.75 um. Each type takes groups of four places
mirrored about the centre line and the centre row, with P and N alternating,
so the P and N units of each type share one centroid. The odd units (one CA
pair, own and cross) take the two centre rows. The units of each half are
listed in the table below.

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
and the extracted netlist carries them only as capacitance to vss. Below each
row run met3 tracks for the top plates of that row, to met4 spines on the
left, and met4 tracks for the bottom plates of the row beneath, to met3
spines on the right. In each channel a vss track lies between the P and N
tracks.

3 Results
=========

The results are given in the table below, with the command that gave each
one. The DRC, LVS and extraction rows come from ``signoff run
signoff/int1.toml --only drc,lvs,pex``, and the settling rows from
``signoff sim signoff/int1.toml int1_settling --corner tt``, with
``--schematic`` added for the schematic row.

==========================  ==============================
Item                        Result
==========================  ==============================
Size                        259.6 um x 384.3 um, 99745 um2
DRC (KLayout and Magic)     no violation
LVS                         108 devices and 20 ports match
Extracted wiring            4088 fF, capacitance only
Settling at tt, extracted   24.2 ns (limit 40 ns)
Settling at tt, schematic   not measured, the run stops
==========================  ==============================

The schematic run stops at the integrating edge (2049.75 ns) on a time
step too small, with its inputs as on main, as recorded in
``doc/notes/int1-settling-schematic-time-step.rst``.

The extracted wiring capacitance of the ringamp's inner nets is given in
the table below (P half, total to all other nets, from the same extraction).

============  ========
Net           Wiring
============  ========
x1            21.2 fF
xp            9.5 fF
xn            10.5 fF
xps           12.8 fF
xns           13.3 fF
sp            9.2 fF
sn            5.5 fF
============  ========

The summing node couples 4.5 fF into x1 and outp 73 fF into outn. Magic's
extraction gives each unit about 6 fF from the top plate to the bottom
plate beside the device's own area capacitance. It scales Cin, Cfb and CA
alike, so int1's ratios hold.

The strip is wider than the array with its spines (158 um), so the block
is about 100 um wider than its capacitors need, and the 60 um load
resistors hang 66 um below the strip.
