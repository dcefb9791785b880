======================
Layout of int1
======================

1 Floorplan
===========

int1 is drawn by ``layout/int1.py`` with klayout.db shapes only, and the
same script writes ``build/gds/int1.gds`` and the plot below
(``make layout``). Device sizes are named constants at the top of the
script. The P half lies left of the centre line and the N half right of it.
Every part of a half is drawn once, in coordinates that run away from the
centre line, and placed twice, so the N half is the mirror image of the P
half with its net names swapped. From the bottom up the block holds the
ringamps' res_high_po resistors, the device rows (ptap, nfets, the ringamps'
inner tracks, pfets in one nwell, ntap), a met3 bus and the capacitor array.

Each ringamp starts at the centre line, so both input inverters form a
matched pair there. Its pfets are packed in the upper row and its nfets in
the lower row, each row in its own order, and the five resistors stand below
the nfet row next to the second stage. A source on vss or vdd runs on met1
straight to its tap row wherever it clears the gate contact, so most
devices need no supply stub. An nfet or resistor is moved outward until its
met2 stubs clear the pfet stubs they would meet, because a stub to the bus
rises past the pfet row. The input pfet (32/2) is drawn as four 8/2 fingers and the
slewing switch pfet (16/0.35) as two 8/0.35 fingers, each in one diffusion
with shared source and drain columns and one gate contact. The
second-stage nfet is drawn at 2.25/1.125, int1's own size and 2.25 times
the area of the ringamp's default. The resistor
string is drawn as three resistors (24 um, 12 um and 10 um, as in
``spice/ringamp.spice``) and the two 60 um loads, each standing below the
strip with its supply end at the bottom.

Every inner net of a ringamp (x1, xp, xn, xps, xns, sn and sp) runs on its
own met3 track between the nfet and pfet rows, on four levels shared by nets
whose spans do not meet.

Outward of the ringamp come its transmission gates and the slew logic. The
top-plate switches are placed first, then the reset switch, then the
bottom-plate switches, with the input and feedback port switches furthest
out. No bottom-plate net then has a stub next to a summing-side stub. The
switch that joins the other half's cross unit to this half's output is drawn
in this half, so each output stays on its own side. The two bottom-plate
shorts take the last place of both halves. Each is split into its nfet in
one half and its pfet in the other, both drawn as two fingers with the gate
stub 2 um off, so both nets of a short reach both ends alike. The slew logic
(slew = nor(p2b, rst) and its inverse slewb) is split in the same way: one
leg of the NOR gate and the inverter's nfet stand at the P end, the other
leg and the inverter's pfet at the N end.

.. image:: int1_layout.png

2 Bus
=====

The bus gives each net one met3 level, shared by nets whose spans do not
meet. The supplies and the slew nets take the lowest levels, far from the
summing-node levels, and the other nets are placed from the centre line out,
a net and its twin on one level. A shared net keeps the mirror image of its
span clear on its level, so every level stays symmetric. A port of one half
(vinp, outp and v2n on the P side) runs out to its own edge, where its pin
is, and the shared ports run to both edges.

Three twin pairs (cinbot, cfbbot and cross) reach both halves, so their
spans meet and cannot share a level. Each such net is split at the centre
line into a piece on its own side and a piece on the other, the two own-side
pieces share one level and the two far pieces another, and the twins cross
at the centre line, P on met2 and N on met4. Both nets of a pair then have
the same stub lengths and the same neighbours, and only the crossover,
about 2 um long, differs between them.

A vss track runs between two levels unless both carry only supplies,
clocks, vcm or vtop, and every such shield is tied to the vss level by met2
beyond both ends of the bus.

3 Capacitor array
=================

The array holds 10 rows of 12 unit cells inside a ring of dummies, 168 units
of cap_mim_m3_1 at 7.75 um by 7.75 um, on a column pitch of 10.95 um. Each
type takes groups of four places mirrored about the centre line and the
centre row, with P and N alternating, so the P and N units of each type
share one centroid and every P unit has its N twin at the mirrored place in
the same row. The odd units (one CA pair, own and cross) take the two centre
rows. The units of each half are listed in the table below.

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
between two groups, and the nets of a group follow one fixed order. The
dummies reach only the vss track next to their row.

Every track runs out to the spine field of its own half, P to the left and N
to the right. A P track and its N twin in one row are then mirror images and
differ only in their height within the channel. The rows of the array's
upper half put the N group where the rows of its lower half put the P group,
and each upper row holds the units of a lower row in mirrored places, so
over the whole array each net meets nearly the same neighbours as its twin.
Without this swap the summing nodes differed by 16.7 fF, and with it they
differ by 1.16 fF.

Each spine field holds, from the array out, the bottom-plate spines on met2,
a vss spine, the top-plate spines on met4 and a vss spine. The top-plate
tracks (met3) cross only met2 and met4 spines, and the bottom-plate tracks
(met4) end before the first met4 spine. The load's outp has tracks on both
layers and takes a met2 spine. The met3 shields span both fields and the
met4 shields end on the inner vss spines. Between two neighbouring units a
vss strip runs on met3 from the row up to the channel's middle track and on
met4 down to the middle track below. Each strip then crosses only tracks of
the other layer. The 10.95 um pitch leaves 1.2 um from each bottom plate to
the met3 strip, as capm.2b and capm.11 require.

4 Results
=========

The results are given in the table below, on commit 2e26b6f. The size
comes from ``make layout``, DRC and LVS from ``signoff run signoff/int1.toml --only drc,lvs,pex``,
the wiring from the netlist that ``signoff extract signoff/int1.toml int1``
writes, and the settling time from ``signoff sim signoff/int1.toml
int1_settling --corner ss_hot``.

==========================  ==============================
Item                        Result
==========================  ==============================
Size                        237.0 um x 435.5 um, 103218 um2
DRC (KLayout and Magic)     no violation
LVS                         128 devices, circuits match
Extracted wiring            4777 fF, capacitance only
Settling at ss_hot          36.0 ns (40 ns row)
==========================  ==============================

The previous layout (commit 75fd6d0), in which every top-plate track ran to
the left, measured 227.9 um x 451.1 um (102801 um2), had 5072 fF of wiring
and settled in 36.4 ns at ss_hot.

``make balance`` extracts int1 and compares every P net with its N twin,
both in total wiring capacitance and coupling by coupling. Each coupling is
set against its mirror image in the other half and held to the bound of its
class, which follows from the roles of its two nets as the table below
gives. The couplings of both switching classes are also held to 0.2 fF
summed, because their offsets add, and each total is held to 2 fF.

======================  ==============================================  ======
Class                   Couplings                                       Bound
======================  ==============================================  ======
top plate to switching  sum, top, cintop and cfbtop against the phase   0.2 fF
                        lines, rst, rstb, slew, slewb, slewm and the
                        ringamps' sn and sp
opening edge            out, cinbot, cfbbot, own, cross, vin, v2 and    0.2 fF
                        the ringamps' inner nets against p1, p1b, p2,
                        p2b, slew, slewb, slewm, sn and sp
quiet                   every other coupling, such as any net against   2 fF
                        vdd, vss, vcm or vtop, nets of the halves
                        against each other, and nets outside the
                        summing network against p1d, p1db, p2d, p2db,
                        rst and rstb
======================  ==============================================  ======

A top plate is at vtop when p1 ends and at the summing node when p2 ends,
so a coupling to a switching line hands int1's summing node the coupling
times the line's swing every cycle. int1 must balance that charge at DC
against Cfb, so the output offset is the coupling's difference times vdd
over Cfb, 0.92 mV for 0.2 fF at 1.98 V with Cfb at cap low (431 fF). The
edge that opens the top plates kicks the other nets of a half, and the kick
reaches the top plates by capacitive division, so at most in full. The
ringamps' inner nets reach them through the ringamp's gain instead, and no
simulation has yet shown that 0.2 fF is enough for them. A DC net moves
little between the instants at which the top plates open, and vtop1 sits
within 0.05 mV of the summing node. The delayed phases move the bottom
plates and outputs only once the top plates are open, or early in a phase
that settles them out. A coupling across the halves takes the class of its
two nets, because at zero input each net has its twin's level.

The worst difference in each class is given in the table below
(``make balance`` on the same circuit). The couplings of the top plates and
summing nodes to the switching lines are equal in both halves to the last
digit of the extraction.

======================  =========  ===========  ===================================
Class                   Worst      Summed       Nets of the worst
======================  =========  ===========  ===================================
top plate to switching  0.000 fF   0.000 fF     every one equal
opening edge            -0.045 fF  0.079 fF     cinbotp and cinbotn to slewm
quiet                   0.990 fF   not bounded  sump and sumn to vss
totals                  1.16 fF    not bounded  sump and sumn
======================  =========  ===========  ===================================

The totals are compared in the table below, for the previous layout and
this one.

========  ==================  ==================
Twins     Previous, P / N     This layout, P / N
========  ==================  ==================
sum       699.0 / 688.8 fF    667.9 / 666.7 fF
out       826.6 / 796.5 fF    757.1 / 756.4 fF
top       120.6 / 143.0 fF    113.7 / 113.5 fF
cintop    148.1 / 161.0 fF    142.9 / 143.2 fF
cinbot    179.6 / 171.5 fF    179.9 / 179.3 fF
cfbtop    145.7 / 164.2 fF    139.2 / 139.0 fF
cfbbot    178.5 / 138.2 fF    172.4 / 172.2 fF
own       124.6 / 78.6 fF     90.4 / 91.2 fF
cross     133.6 / 86.7 fF     110.9 / 110.1 fF
x1        15.9 / 16.3 fF      16.3 / 16.3 fF
xps       12.4 / 12.8 fF      12.8 / 12.8 fF
xns       12.4 / 13.7 fF      13.5 / 13.5 fF
========  ==================  ==================

The ringamps' inner nets agree to 0.01 fF, and xns to xps couples 1.46 fF
in both halves, against 0.14 fF and 1.46 fF before.

With no mismatch and the inputs shorted at 0.9 V, the filter with the
extracted int1 reads the output offsets in the table below
(``signoff sim signoff/filter.toml offset_systematic --corner CORNER``).

=======  ========  ===========
Corner   Previous  This layout
=======  ========  ===========
ff_hot   -6.07 mV  -0.020 mV
tt       -3.37 mV  -0.006 mV
=======  ========  ===========

These offsets were read with the second-stage nfet at 1.5/0.75 and have not
been run on the larger device.

The largest couplings between the halves are given in the table below, each
the sum of the Cw lines of one net pair in the extracted netlist.

=================  ========  ===========
Net pair           Previous  This layout
=================  ========  ===========
outn, outp         5.2 fF    3.6 fF
sump, sumn         4.9 fF    3.7 fF
outn, sump         1.3 fF    0.4 fF
outp, sumn         1.5 fF    0.4 fF
cinbotp, outn      1.1 fF    0.7 fF
crossp, sumn       0.6 fF    0.6 fF
cfbtopp, cintopn   0.7 fF    0.3 fF
=================  ========  ===========

The pairs of a switch's own terminals are left out of the table: cinbotp
and cinbotn (15.5 fF) and cfbbotp and cfbbotn (14.2 fF) across the shorts,
crossp and outn (11.1 fF) across a cross switch, and cfbbotp and v2n
(8.5 fF) across a feedback switch. The bottom plates are driven or shorted
whenever the top plates are joined to the summing nodes, so these couplings
move no charge into the integration.

The extracted wiring capacitance of the ringamp's inner nets is given in the
table below (P half, total to all other nets). The N half is the same to
0.01 fF.

============  =======
Net           Wiring
============  =======
x1            16.3 fF
xp            10.4 fF
xn            9.6 fF
xps           12.8 fF
xns           13.5 fF
sp            6.8 fF
sn            5.6 fF
============  =======

Of the 16.3 fF on x1, 5.3 fF goes to vss, 4.8 fF to the summing node and
3.4 fF to vdd. The
resistor string's nets (xp, xn, xns and xps) stay at 9 fF to 14 fF. Their
lower ends are reached by met2 runs up to 41 um long (xp, from the 24 um
resistor). None of these nets is yet below the 4 fF (8 fF for x1) targeted
for them.
