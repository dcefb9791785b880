======================
Layout of int1
======================

1 Floorplan
===========

int1 is drawn by ``layout/int1.py`` with klayout.db shapes only, and the
same script writes ``build/gds/int1.gds`` and the plot below
(``make layout``). The P half lies left of the centre line and the N half
right of it, each drawn as the mirror image of the other. From the bottom up
the block holds the ringamps' res_high_po resistors, the device rows (ptap,
nfets, the ringamps' inner tracks, pfets in one nwell, ntap), a met3 bus with
one track for each net, and the capacitor array. Both input inverters sit
next to the centre line as a matched pair, followed outward by the rest of
each ringamp, its resistors and its 14 transmission gates.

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

The results of ``signoff run signoff/int1.toml --only drc,lvs,pex`` and
``signoff sim signoff/int1.toml int1_settling --corner tt`` are given below.

==========================  ==============================
Item                        Result
==========================  ==============================
Size                        211.1 um x 380.9 um, 80423 um2
DRC (KLayout and Magic)     no violation
LVS                         90 devices and 20 ports match
Extracted wiring            3690 fF, capacitance only
Settling at tt, extracted   21.6 ns (limit 40 ns)
Settling at tt, schematic   16.2 ns
==========================  ==============================

Magic's extraction gives each unit about 6 fF from the top plate to the
bottom plate beside the device's own area capacitance. It scales Cin, Cfb
and CA alike, so int1's ratios hold.
